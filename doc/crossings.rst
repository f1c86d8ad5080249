Crossings
=========

The sign-off corners pair slow silicon with 1.15 V and weak passives, and fast
silicon with 1.32 V and strong passives. The crossings below pair them the
other way. Each block's shortest bench was run once at each crossing, outside
CI, with the error amplifier, the pass device and the output capacitor
extracted from their drawn layouts and the bias reference as a schematic. The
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

The commands, from a copy of the project with that corners file (the rows
whose corners name the sign-off corners were left out of the copy)::

    signoff sim signoff/regulator.toml psr
    signoff sim signoff/regulator.toml loop
    signoff sim signoff/error_amplifier.toml ripple
    signoff sim signoff/output_capacitor.toml capacitance

Results
-------

Each figure is the worst over the row's loads and modes at that crossing,
from the runs of 2026-12-24 on the circuit of commit 5d82b5c (the capacitance
column on commit ff415e5, whose capacitor is the same). PSR columns are fast
mode except the eco column, and the phase margin is taken at 0.5 and 10 mA.
These runs predate the idle load and the switched Cc, and the crossings were
not run again on the circuit that has them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSR 1 MHz, 10 mA (dB)
     - PSR 1 MHz, 0.5 and 3 mA (dB)
     - PSR 10 MHz (dB)
     - PSR 100 kHz eco (dB)
     - PSR DC (dB)
     - Phase margin (deg)
     - C_out f_u (mF/s)
     - Stage 1 ripple (dB)
     - Capacitance error (%)
   * - tt
     - -44.8
     - -44.3
     - -27.3
     - -49.2
     - -57.3
     - 53.3
     - 14.95
     - -39.7
     - +0.15
   * - ss_cold_115
     - -46.4
     - -44.8
     - -29.5
     - -49.9
     - -56.0
     - 52.9
     - 18.41
     - -37.0
     - +0.13
   * - ff_hot_115
     - -49.9
     - -41.1
     - -29.1
     - -46.3
     - -57.2
     - 52.0
     - 10.82
     - -39.2
     - +0.16
   * - ff_cold_115
     - -48.0
     - -45.9
     - -29.4
     - -51.1
     - -58.5
     - 51.2
     - 15.35
     - -38.8
     - +0.16
   * - ss_cold_bcs
     - -48.5
     - -47.1
     - -30.7
     - -52.7
     - -56.0
     - 49.0
     - 18.45
     - -34.5
     - +0.16
   * - ss_hot_bcs
     - -49.5
     - -44.8
     - -31.2
     - -50.0
     - -52.3
     - 52.0
     - 12.91
     - -31.2
     - +0.16
   * - ff_cold_wcs
     - -43.4
     - -40.0
     - -26.6
     - -44.7
     - -60.2
     - 53.7
     - 16.70
     - -45.0
     - +0.13
   * - ff_hot_wcs
     - -38.8
     - -34.6
     - -22.5
     - -38.9
     - -53.1
     - 53.7
     - 12.09
     - -45.1
     - +0.13

Every row of the specification holds at every crossing, and so do the
project's rows on these benches. The thinnest are psr_10mhz_fast_cancelled
(-22.5 dB against -22 dB at ff_hot_wcs), which is a row, and C_out f_u at
fast silicon with 1.15 V (10.8 mF/s against the specification's 7.6), which is
in the row cout_ugb at the sign-off corners and at 1.15 V through
phase_margin_low_supply's runs. The bias reference and the pass device have
not changed since the first release, whose crossing runs gave a bias start-up
of at most 4.96 us and a pass gm x ro of at least 8.45; they were not run
again.

Cases found and mended
----------------------

* The stage 1 ripple read -26.55 dB at ss_hot_bcs (fast mode, 10 mA) against
  the error amplifier's -27 dB, with stage 2 at 20 um: the stronger bias of
  bcs passives lifts the folding nodes under stage 1's cascode. Stage 2 is now
  25 um and the ripple reads -31.2 dB there (design notes, "Stage 1 headroom
  and the extracted margins").
* The ripple bench latched with VSSR at VSS at ss_cold_bcs in eco mode,
  because its operating point did not converge with an ideal sink as the load
  and ngspice's transient fallback stranded FB on its 1 Hz filter. The bench
  now loads the regulator with a resistor.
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
