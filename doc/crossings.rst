Crossings
=========

The sign-off corners pair slow silicon with 1.15 V and weak passives, and fast
silicon with 1.32 V and strong passives. The crossings below pair them the
other way. Each block's shortest bench was run once at each crossing, outside
CI, with the error amplifier and the pass device extracted from their drawn
layouts and the bias reference and output capacitor as schematics. The
corners came from a scratch copy of signoff/corners.toml outside the project,
with these entries in place of the five sign-off corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - VDD (V)
     - Temperature (C)
   * - ss_cold_115
     - ss
     - wcs
     - 1.15
     - -20
   * - ff_hot_115
     - ff
     - bcs
     - 1.15
     - 100
   * - ff_cold_115
     - ff
     - bcs
     - 1.15
     - -20
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.15
     - -20
   * - ss_hot_bcs
     - ss
     - bcs
     - 1.15
     - 100
   * - ff_cold_wcs
     - ff
     - wcs
     - 1.32
     - -20
   * - ff_hot_wcs
     - ff
     - wcs
     - 1.32
     - 100

The commands, from a copy of the project with that corners file::

    signoff sim signoff/regulator.toml psr
    signoff sim signoff/regulator.toml loop
    signoff sim signoff/regulator.toml bias
    signoff sim signoff/pass_device.toml pass_gain
    signoff sim signoff/error_amplifier.toml ripple

Results
-------

Each figure is the worst over the row's loads and modes at that crossing
(extracted amplifier and pass device, run of 2026-12-24 on the circuit of
this release). PSR columns are fast mode at 10 mA except where the row says
otherwise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSR 1 MHz (dB)
     - PSR 10 MHz (dB)
     - PSR 100 kHz eco (dB)
     - PSR DC (dB)
     - Phase margin (deg)
     - Bias start-up (us)
     - Pass gm x ro
     - Stage 1 ripple (dB)
   * - tt
     - -35.0
     - -23.6
     - -39.6
     - -51.9
     - 61.0
     - 2.41
     - 10.33
     - -40.9
   * - ss_cold_115
     - -35.2
     - -24.6
     - -40.2
     - -50.8
     - 60.0
     - 4.96
     - 12.63
     - -37.6
   * - ff_hot_115
     - -32.6
     - -20.1
     - -36.6
     - -49.0
     - 58.8
     - 2.11
     - 8.45
     - -40.6
   * - ff_cold_115
     - -36.4
     - -23.5
     - -41.3
     - -52.2
     - 58.6
     - 2.20
     - 11.79
     - -39.8
   * - ss_cold_bcs
     - -37.6
     - -24.8
     - -43.1
     - -50.6
     - 56.9
     - 4.64
     - 12.63
     - -35.1
   * - ss_hot_bcs
     - -33.5
     - -21.2
     - -38.4
     - -45.9
     - 62.2
     - 2.81
     - 8.87
     - -32.3
   * - ff_cold_wcs
     - -36.3
     - -26.0
     - -40.6
     - -56.3
     - 56.4
     - 1.43
     - 11.79
     - -45.8
   * - ff_hot_wcs
     - -33.2
     - -23.2
     - -36.5
     - -50.7
     - 61.0
     - 1.66
     - 8.45
     - -45.8

Every row holds at every crossing. The pass device's gm x ro does not depend
on the supply or the passives in its bench, which holds VSSR 0.2 V above VSS,
so its column repeats the sign-off corner of the same silicon and temperature.

Cases found and mended
----------------------

* With the cascode bias diode at L 3 um, psr_dc read -39.3 dB at ss_hot_bcs
  (fast mode, 10 mA) against the specification's -40 dB. The folding node sat
  at 0.34 V and the cascode had only 0.17 V across it. The diode is now L 2 um
  and psr_dc reads -45.9 dB there. This crossing cannot be written as a row,
  because the corner file is locked and a row's parameters cannot change the
  passives' corner, so it is listed here and in the design notes.
* Fast silicon at 1.15 V is the thinnest point of psr_10mhz_fast (-20.1 dB
  at ff_hot_115) and of the light-load phase margin. Both are kept as the
  project's rows psr_10mhz_fast_low_supply and phase_margin_low_supply, which
  run at the ff corners with VDD at 1.15 V in every sign-off.
