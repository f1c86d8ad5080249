# Ground regulator

This is a ground-side linear regulator for IHP SG13G2. An NMOS pass device
between the noisy ground VSS and a regulated return rail VSSR holds the load
domain between VDD and VSSR at 0.95 V, so ripple from a buck converter on VSS
does not reach the domain. The rejection comes from a two-stage error
amplifier whose stage 1 output is referred to VDD, and whose stage 2 drives
the pass gate from a replica of one pass-device unit. A cascode holds the
replica's drain just below VSSR, so the gate follows a ripple on VSS with a
gain of 1 + 1/(gm ro) and the pass device's own output conductance is
cancelled. MODE selects fast bias, for rejection at 1 MHz, or eco bias, for
low quiescent current. The circuit uses sg13_lv MOS, cap_cmim and rppd only
and needs no off-chip capacitor.

```
  VDD ──┬──────────────┬─────────────────────┬────────────────┬──── load domain
        │              │                     │                │       (0.95 V)
  EN ──►│ bias_        │ error_amplifier     │ output_        │        │
 MODE ─►│ reference ──►│  stage 1: folded    │ capacitor      │        │
        │ (rppd-set,   │  PMOS pair, load    │ (214 pF        │        │
        │  mode-       │  mirror at VDD,     │  cap_cmim,     │        │
        │  switched    │  Cc + Rz to VDD     │  VSSR to VDD)  │        │
        │  mirrors)    │  stage 2: PMOS into │       │        │        │
        │              │  a cascoded replica │       │        │        │
        │              │  of a pass unit     │       │        │        │
  VREF ─┼──────────────► (-)         gate ───┼──► pass_device │        │
        │              │ (+) ◄── SENSE ──────┼───────┴── VSSR ┴────────┘
  VSS ──┴──────────────┴─────────────────────┴── source and body of the pass device
```

## Results

The figures below come from the whole sign-off run of this release's CI on a
clean clone (`.ci/run` on commit c9dfe49, 2026-12-24), read from its
report.json files and its run folders. pass_device, error_amplifier and
output_capacitor end SIGNOFF PASS. The regulator ends SIGNOFF OPEN, because
the five locked rows of the output trim's logic stand in signoff/pending;
every other row is met. The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
gives the same run's results with the PSR curves, the waveforms and the
currents. The error amplifier, the pass device and the output capacitor are
simulated from the netlists extracted from their drawn layouts (capacitance
only). The bias reference is not drawn and is simulated as a schematic, so
the sign-off prints every regulator row as "met on the schematic". Each figure
is the worst value over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) and the row's conditions. The model rows come from the Verilog-A
model, fitted at each corner from the same run's netlists.

| row | limit | worst | where |
|---|---|---|---|
| psr_1mhz_fast | at most -26 dB | -41.34 dB | ff_hot, 10 mA, fast |
| psr_100khz_eco | at most -20 dB | -41.93 dB | ff_hot, 0.5 mA, eco |
| psr_dc | at most -40 dB | -51.59 dB | ff_hot, 0.5 mA, fast |
| psr_1mhz_fast_stretch | at most -35 dB | -41.34 dB, met (stretch) | ff_hot, 10 mA, fast |
| phase_margin | at least 45 deg | 48.23 deg | ff_hot, 0.5 mA, fast |
| cout_ugb | at least 7.6 mF/s | 12.13 mF/s | ff_hot, 10 mA, fast |
| load_step | at most 200 mV | 144.9 mV | ff_hot |
| mode_toggle | at most 5 us | 0.053 us | ss_hot, 5 mA |
| startup | at most 20 us | 5.82 us | ss_cold, 10 mA, eco |
| regulation_typical | 0.945 to 0.955 V | 0.9490 to 0.9512 V | tt |
| regulation | 0.935 to 0.965 V | 0.9484 to 0.9530 V | ff_hot, 0.5 mA, fast |
| mismatch_3sigma | within 25 mV | -5.83 mV | ss_hot, 5 mA, eco, 30 samples |
| iq_fast | at most 400 uA | 332.9 uA | tt, 0.5 mA |
| iq_eco | at most 60 uA | 51.8 uA | tt, 0.5 mA |
| model_agreement (model) | within 3 dB | +0.19 dB (model -48.84, transistors -49.03 dB) | ss_hot, 10 mA, fast |
| psr_1mhz_fast_cancelled (own) | at most -33 dB | -41.34 dB | ff_hot, 10 mA, fast |
| psr_1mhz_fast_light (own) | at most -26 dB | -36.83 dB | ff_hot, 0.5 mA, fast |
| psr_10mhz_fast (own) | at most -18 dB | -23.70 dB | ff_hot, 10 mA, fast |
| psr_10mhz_fast_cancelled (own) | at most -22 dB | -23.70 dB | ff_hot, 10 mA, fast |
| psr_10mhz_fast_low_supply (own) | at most -18 dB | -29.14 dB | ff_hot at 1.15 V |
| phase_margin_low_supply (own) | at least 45 deg | 51.16 deg | ff_cold at 1.15 V, 0.5 mA, fast |
| bias_startup (own) | at most 10 us | 4.97 us | ss_cold, eco, 2 us ramp |
| model_psr_1mhz (own, model) | at most -26 dB | -41.29 dB | ff_hot, 10 mA, fast |
| model_psr_1mhz_cancelled (own, model) | at most -33 dB | -41.29 dB | ff_hot, 10 mA, fast |
| phase_margin_light_load (own, stretch) | at least 45 deg at 0.1 mA | 23.28 deg, missed | ff_cold, 0.1 mA, fast |
| phase_margin_minimum_load (own, stretch) | at least 45 deg at 0.3 mA | 40.33 deg, missed | ff_hot, 0.3 mA, fast |

The stretch row psr_1mhz_fast_stretch is met at every corner and gates
nothing. The project's own rows come from the design reviews:
psr_1mhz_fast_cancelled and psr_10mhz_fast_cancelled hold the level that the
cancellation gives and catch the compensation and output-capacitor faults,
psr_1mhz_fast_light guards against over-cancelling at light load, the two
low-supply rows hold fast silicon at 1.15 V, the thinnest crossing
(doc/crossings.rst), and the two model rows hold the model's own PSR at
1 MHz, which the compensation fault must move.

Below the specified load range the phase margin falls: the rows at 0.1 and
0.3 mA are stretch rows and are missed. A run of the loop bench at 0.4 mA
(`signoff sim signoff/regulator.toml loop --at iload=0.0004` at each corner,
circuit of commit c9dfe49, extracted core) read 45.1 degrees at worst (ff_hot,
fast mode), so 0.4 mA is the lightest load for which 45 degrees holds. Keep at
least 0.4 mA of load on the domain.

The replica's drain-source voltage, reported by the row replica_vds, is
151.7 mV against the pass device's 201.3 mV at ss_cold and 10 mA, and 287.3
against 370.7 mV at ff_hot; at 0.5 mA it is 177.6 against 199.5 mV (ss_cold)
and 205.0 against 367.0 mV (ff_hot), where the cascode runs in triode.

The drawn blocks have rows of their own, judged on their extracted netlists
in the same CI run:

| configuration | row | limit | worst |
|---|---|---|---|
| error_amplifier | amplifier_stage1_ripple | at most -27 dB | -35.67 dB (ss_hot, fast) |
| error_amplifier | amplifier_lu_b | at most 20 um | 6.0 um |
| error_amplifier | amplifier_wide_metal_spacing | 0 | 0 |
| pass_device | pass_gain (gm x ro at 10 mA, 0.2 V) | at least 8.2 | 8.45 (ff_hot) |
| pass_device | pass_lu_b | at most 20 um | 5.5 um |
| pass_device | pass_wide_metal_spacing | 0 | 0 |
| output_capacitor | capacitor_error | within 5 % | +0.16 % (ff_cold) |
| output_capacitor | capacitor_wide_metal_spacing | 0 | 0 |

The three drawn blocks pass the kit's DRC (main and extra rules, with the
recommended rules on) and match their schematics in LVS. The output
capacitor's row has no LU.b figure, because the array holds no N+ area.

| block | size | area | wiring capacitance |
|---|---|---|---|
| error_amplifier | 128.4 x 86.0 um | 11,046 um2 | 277 fF |
| pass_device | 43.8 x 33.9 um | 1,483 um2 | 402 fF |
| output_capacitor | 424.2 x 375.7 um | 159,363 um2 | 1,455 fF |

The IP holds 153,433 um2 of MIM, under the 174,800 um2 that the kit's DRC
allows in one GDS (MIM.gR): the output capacitor 142,830 um2 (30 units of
69 um), Cc 7,938 um2 (2 units of 63 um) in the error amplifier, and the IBN and
IBC hold capacitors 2,665 um2 (2 units of 36.5 um) in the bias reference.

![error amplifier layout](doc/error_amplifier.png)

![pass device layout](doc/pass_device.png)

![output capacitor layout](doc/output_capacitor.png)

Other figures of the same run (extracted core):

| figure | value |
|---|---|
| ground current at 10 mA, tt | 719 uA fast, 438 uA eco (742 uA worst, ss_cold fast) |
| shutdown current (EN low, settled) | 0.10 uA at tt, 0.72 uA at worst (ff_hot) |
| start-up overshoot of VDD - VSSR | 53.3 mV at worst (ff_hot, 0.5 mA, fast) |
| peak deviation at a mode change, 5 mA | 19.1 mV at worst (ss_hot) |
| unity-gain frequency at 10 mA, fast | 54.4 MHz (ss_hot) to 86.6 MHz (ff_cold) |

The model's error against the transistors at 1 MHz lies between +0.04 and
+0.19 dB over the five corners. At 10 MHz it stays within 1.1 dB (-1.09 dB at
ss_hot), at 100 kHz in eco mode and at 0.5 mA within 0.2 dB, and at DC in eco
mode within 0.7 dB (datasheet, model table).

Planted faults run in every sign-off, each on a patched copy:

| fault | patch | caught by | figure with the fault |
|---|---|---|---|
| output_capacitor_to_vss | output capacitor returned to VSS | psr_10mhz_fast_cancelled | -16.04 dB at ss_hot |
| compensation_cc_transistors | Cc drawn at four times its value | psr_1mhz_fast_cancelled | -30.45 dB at ff_hot |
| compensation_cc_model | the same patch, model refitted | model_psr_1mhz_cancelled | -30.34 dB at ff_hot |
| replica_diode | replica's drain tied back to its gate | psr_1mhz_fast_cancelled | -29.50 dB at ss_hot |
| ties_one_side (pass_device) | substrate ties at one end only | pass_lu_b | 30.7 um |

With the ro path cancelled, neither the capacitor returned to VSS nor four
times Cc fails the specification's own rows any more (design notes, "Faults
that the cancellation hides"), so both gate on the project's cancelled rows.

signoff/pending holds the output trim, which is not built: the five locked
rows of its logic, the trim DAC, the control logic and the logic's planted
fault. Every other row is built and met.

## Ports of ground_regulator

| pin | direction | range | function |
|---|---|---|---|
| VDD | supply | 1.15 to 1.32 V | clean supply, top of the regulated domain |
| VSS | supply | 0 V with ripple | noisy ground and substrate |
| VSSR | output | VDD - 0.95 V | regulated return rail, 0.5 to 10 mA |
| SENSE | input | tied to VSSR | Kelvin sense of VSSR at the load, the error amplifier's input |
| VREF | input | VDD - 0.95 V | reference, drives a PMOS gate |
| MODE | input | VSS or VDD | high selects fast bias, low selects eco bias |
| EN | input | VSS or VDD | high enables; low turns the bias off, the stage 1 output to VDD and the pass gate to VSS |

SENSE must be joined to VSSR at the load. The loop bench opens the loop
between the two pins with a zero-volt probe.

## Use

You need the sign-off command `signoff`, which judges every row of the
specification and is the project's sign-off. Only its last line SIGNOFF PASS
is signed off. While items stand in signoff/pending the run ends SIGNOFF OPEN.
You also need ngspice 45, OpenVAF, Magic, Netgen and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, a Python with KLayout's module and the kit's PCells in
`$PYTHON_EXE` (default /opt/eda/bin/python3), and the system Python 3 with its
venv module and KLayout's module (Debian's python3-venv and klayout). The
Makefile builds its own virtual environment in build/venv, with NumPy and
pytest, the first time it needs one, and adds Matplotlib for the datasheet.

Run the tests and the whole sign-off, as CI does:

    make check

Run the sign-off alone (it draws the layouts and compiles the model first),
draw the layouts into build/gds, or compile the Verilog-A model into
build/model:

    make signoff
    make layout
    make model

After a whole sign-off run, make the datasheet's plots and tables from its
run folders, naming the run:

    make datasheet RUN_NAME="CI run of DATE at COMMIT" RUNS=build/signoff

The tables and plots are written into doc/ only when every one of them could
be made. To write them elsewhere, run `doc/datasheet.py` with `--out FOLDER`.

While you design, run one bench at one corner, for example:

    signoff sim signoff/regulator.toml psr --corner tt
    signoff sim signoff/regulator.toml bias --corner tt
    signoff sim signoff/regulator.toml model --corner tt
    signoff extract signoff/pass_device.toml pass_device
    signoff run signoff/output_capacitor.toml

The design has no logic yet: MODE and EN are pins, buffered by transistor
inverters inside the bias reference. The output trim, whose control logic
will be the first, is not built; its five locked rows (the logic bench, the
reset test and the flow's violations and slacks) stand in signoff/pending,
with the trim DAC, the control logic and its planted fault. The sign-off
prints logic, liberty, arcs and reference as not applicable.

## Files

| folder | contents |
|---|---|
| circuit/ | one subcircuit per block, and ground_regulator.spice, which wires them |
| benches/ | one ngspice deck per bench; benches/block/ holds the drawn blocks' own benches, benches/model/ the model bench's decks |
| measure/ | the post scripts that turn each bench's data into figures |
| model/ | ground_regulator.va, the Verilog-A model; fit.py, which fits its parameters; bench.py, the model bench |
| layout/ | draw.py, which draws the error amplifier and the pass device; output_capacitor.py, which draws the output capacitor; rules.py, which measures LU.b and the wide-metal spacing; plot.py |
| tests/ | pytest tests of the measurements, the rule script and the datasheet generator; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and corners, and the pending list |
| doc/ | the datasheet and its generator, the design review table, the design notes, the crossings and the layout plots |

circuit/output_capacitor.spice is generated by circuit/make_output_capacitor.py
(`make output-capacitor`), and layout/output_capacitor.py draws the array
from the same constants. doc/error_amplifier.png, doc/pass_device.png and
doc/output_capacitor.png are generated by layout/plot.py from the drawn GDS
(`make plots`). The
datasheet's PNGs and its tables doc/datasheet_*.rst are generated by
doc/datasheet.py (`make datasheet`). GDS, the compiled model, extracted
netlists and waveforms are built in build/ and never committed.

## Continuous integration

.ci/run installs the system packages, then runs `make check`: the pytest
tests, the layouts, and `signoff run` on signoff/pass_device.toml,
signoff/error_amplifier.toml, signoff/output_capacitor.toml and
signoff/regulator.toml. Its last lines print signoff/pending. The CI run of
this release (commit c9dfe49, clean clone, empty HOME, 8 cores) took 588 s
for `make check`, against an aim of 30 minutes. Its regulator sign-off spent
449 s on its rows and 90 s on its four faults, by the sign-off's own count,
under the 10 minutes aimed at. The longest single run, from the file times
of its run folder, was the model bench at ss_cold at about 69 s. Read the
same way, the mismatch bench's 300 runs add up to about 1,660 s of the
3,520 s that all the regulator's runs add up to. A second CI run, on commit
34779d9, which adds these results, the datasheet, a test and a refactor of
the command benches' reporting, was green in 555 s with the same figures.
