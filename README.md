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
clean clone (`.ci/run` on commit 66d4847, 2026-12-24), read from its
report.json and its run folders. All three configurations end SIGNOFF PASS.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the same run's
results with the PSR curves, the waveforms and the currents. The error amplifier and the pass device are simulated from the
netlists extracted from their drawn layouts (capacitance only). The bias
reference and the output capacitor are not drawn and are simulated as
schematics. The sign-off prints every row as "met on the schematic" because
those two blocks are schematics. Each figure is the worst value over the five
corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the row's conditions. The
model rows come from the Verilog-A model, fitted at each corner from the same
run's netlists.

| row | limit | worst | where |
|---|---|---|---|
| psr_1mhz_fast | at most -26 dB | -31.25 dB | ss_hot, 10 mA, fast |
| psr_100khz_eco | at most -20 dB | -35.45 dB | ss_hot, 10 mA, eco |
| psr_dc | at most -40 dB | -47.04 dB | ss_hot, 10 mA, fast |
| psr_1mhz_fast_stretch | at most -35 dB | -31.25 dB, missed (stretch) | ss_hot, 10 mA, fast |
| phase_margin | at least 45 deg | 53.45 deg | ff_cold, 10 mA, fast |
| cout_ugb | at least 7.6 mF/s | 32.8 mF/s | ff_hot, 10 mA, fast |
| load_step | at most 200 mV | 73.7 mV | ff_hot |
| mode_toggle | at most 5 us | 0.039 us | ff_hot, 5 mA |
| startup | at most 20 us | 5.83 us | ss_cold, 10 mA, eco |
| regulation_typical | 0.945 to 0.955 V | 0.9491 to 0.9513 V | tt |
| regulation | 0.935 to 0.965 V | 0.9484 to 0.9537 V | ff_hot, 0.5 mA, fast |
| mismatch_3sigma | within 25 mV | -5.25 mV | ss_hot, 5 mA, eco, 30 samples |
| iq_fast | at most 400 uA | 335.7 uA | tt, 0.5 mA |
| iq_eco | at most 60 uA | 54.5 uA | tt, 0.5 mA |
| model_agreement (model) | within 3 dB | +0.08 dB (model -35.14, transistors -35.21 dB) | ss_cold, 10 mA, fast |
| psr_10mhz_fast (own) | at most -18 dB | -21.05 dB | ss_hot, 10 mA, fast |
| psr_10mhz_fast_low_supply (own) | at most -18 dB | -20.08 dB | ff_hot at 1.15 V |
| phase_margin_low_supply (own) | at least 45 deg | 58.58 deg | ff_cold at 1.15 V, 10 mA, fast |
| bias_startup (own) | at most 10 us | 4.96 us | ss_cold, eco, 2 us ramp |
| model_psr_1mhz (own, model) | at most -26 dB | -31.19 dB | ss_hot, 10 mA, fast |

The drawn blocks have rows of their own, judged on their extracted netlists
in the same CI run:

| configuration | row | limit | worst |
|---|---|---|---|
| error_amplifier | amplifier_stage1_ripple | at most -27 dB | -36.5 dB (ss_hot, fast) |
| error_amplifier | amplifier_lu_b | at most 20 um | 6.0 um |
| error_amplifier | amplifier_wide_metal_spacing | 0 | 0 |
| pass_device | pass_gain (gm x ro at 10 mA, 0.2 V) | at least 8.2 | 8.45 (ff_hot) |
| pass_device | pass_lu_b | at most 20 um | 5.5 um |
| pass_device | pass_wide_metal_spacing | 0 | 0 |

Both drawn blocks pass the kit's DRC (main and extra rules) and match their
schematics in LVS.

| block | size | area | wiring capacitance |
|---|---|---|---|
| error_amplifier | 128.4 x 86.0 um | 11,046 um2 | 261 fF |
| pass_device | 43.8 x 33.9 um | 1,483 um2 | 402 fF |

![error amplifier layout](doc/error_amplifier.png)

![pass device layout](doc/pass_device.png)

Other figures of the same run (extracted amplifier and pass device):

| figure | value |
|---|---|
| ground current at 10 mA, tt | 820 uA fast, 540 uA eco (895 uA worst, ss_cold fast) |
| shutdown current (EN low, settled) | 0.08 uA at tt, 0.74 uA at worst (ff_hot) |
| start-up overshoot of VDD - VSSR | 41.8 mV at worst (ff_hot, 0.5 mA, eco) |
| peak deviation at a mode change, 5 mA | 11.5 mV at worst (ff_hot) |
| bias currents at tt, fast / eco | IBN 10.0 / 0.67 uA, IBC 10.1 / 2.03 uA, IBP 10.2 / 0.67 uA |

The stretch row psr_1mhz_fast_stretch is printed and gates nothing. The
project's own rows come from the design review: psr_10mhz_fast catches an
output capacitor returned to VSS, the two low-supply rows hold fast silicon
at 1.15 V, the thinnest crossing (doc/crossings.rst), and model_psr_1mhz holds
the model's own PSR at 1 MHz, which the compensation fault must move.

The model's error against the transistors at 1 MHz lies between +0.05 and
+0.08 dB over the five corners. At 10 MHz, at 100 kHz in eco mode and at
0.5 mA it stays within 0.1 dB; its largest error is at DC in eco mode, -0.54
dB at ss_cold (datasheet, model table).

Planted faults run in every sign-off, each on a patched copy:

| fault | patch | caught by | figure with the fault |
|---|---|---|---|
| output_capacitor_to_vss | output capacitor returned to VSS | psr_10mhz_fast | -12.67 dB at ss_hot |
| compensation_cc_transistors | Cc drawn at four times its value | psr_1mhz_fast | -23.31 dB at ss_hot |
| compensation_cc_model | the same patch, model refitted | model_psr_1mhz | -23.22 dB at ss_hot |
| ties_one_side (pass_device) | substrate ties at one end only | pass_lu_b | 30.7 um |

signoff/pending is empty: every row of the specification is built and met.
The stretch row psr_1mhz_fast_stretch is missed and gates nothing.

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
signoff/error_amplifier.toml and signoff/regulator.toml. Its last lines print
signoff/pending. The CI run of this release took 1346 s for `make check` on
8 cores, on a clean clone, against an aim of 30 minutes; its regulator
sign-off took 1216 s of it. An earlier CI run of this release, which failed
on the fault build mended since, spent 642 s there, and the CI run on commit
ac407ba, which adds only the datasheet and these results, was green in 695 s
with the same figures; the cause of the difference was not examined.
