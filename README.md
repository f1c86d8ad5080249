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
low quiescent current. An idle load from VDD into VSSR keeps the pass device
conducting when the domain idles, so the loop stays stable and regulating from
no load to 10 mA, and it turns off by about 0.4 mA. The circuit uses sg13_lv
MOS, cap_cmim and rppd only and needs no off-chip capacitor.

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

  idle_load: VDD into VSSR, about 0.3 mA (fast) or 0.17 mA (eco) below about
  0.4 mA of load, set by a cascoded copy of the pass current; its LIGHT flag
  doubles Cc while it conducts, and its kick arms a stage 1 clamp after a release
```

## Results

The figures below come from the whole sign-off run of this release's CI on a
clean clone (`.ci/run` on commit 9c8ffdc, 2026-12-25), read from its
report.json files and its run folders. pass_device, error_amplifier,
output_capacitor, idle_load, bias_reference, trim_dac and the whole macro,
ground_regulator, end SIGNOFF PASS. The regulator ends SIGNOFF OPEN: seven of
the project's own rows are missed and stand in signoff/pending, and every
other row is met. The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
gives the results of the CI run of commit b784a82, whose row figures are the
same as this run's, with the PSR curves, the waveforms, the currents, the
trim and the layout. Every analog block is drawn, and the
regulator's rows are met on the extracted core: each block is simulated from
the netlist extracted from its layout (capacitance only), with its parallel
fingers merged into the schematic's devices, and the blocks are wired as
circuit/regulator_core.spice wires them. The macro's own row runs on the
whole extracted macro. Each figure is the worst value over the five corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot) and the row's conditions. The model
rows come from the Verilog-A model, fitted at each corner from the same
run's netlists.

| row | limit | worst | where |
|---|---|---|---|
| psr_1mhz_fast | at most -26 dB | -40.35 dB | ff_hot, 10 mA, fast |
| psr_100khz_eco | at most -20 dB | -40.86 dB | ff_hot, 0.5 mA, eco |
| psr_dc | at most -40 dB | -49.16 dB | ff_hot, 0.5 mA, fast |
| phase_margin | at least 45 deg | 51.6 deg | ff_cold, 0.5 mA, fast |
| cout_ugb | at least 7.6 mF/s | 12.18 mF/s | ff_hot, 10 mA, fast |
| load_step | at most 200 mV | 150.3 mV | ff_hot, fast |
| mode_toggle | at most 5 us | 0.04477 us | ss_hot, 5 mA |
| startup | at most 20 us | 6.858 us | ss_cold, 10 mA, eco |
| regulation_typical | 0.945 to 0.955 V | 0.9515 V | tt, 0.5 mA, fast |
| regulation | 0.935 to 0.965 V | 0.9537 V | ff_hot, 0.5 mA, fast |
| mismatch_3sigma | -25 to 25 mV | -7.772 mV | ss_hot, 5 mA, eco, 3sigma of 30 samples |
| iq_fast | at most 400 uA | 358.2 uA | tt, 0.5 mA, fast |
| iq_eco | at most 60 uA | 56.2 uA | tt, 0.5 mA, eco |
| model_agreement | -3 to 3 dB | -0.1308 dB | ss_hot |
| trim_logic_bench | at most 0 | 0 count | tt |
| trim_logic_reset | at most 0 | 0 count | tt |
| trim_flow_violations | at most 0 | 0 count | tt |
| trim_flow_setup_slack | at least 0 ns | 7.03 ns | tt |
| trim_flow_hold_slack | at least 0 ns | 0.15 ns | tt |
| psr_10mhz_fast (own) | at most -18 dB | -22.89 dB | ff_hot, 10 mA, fast |
| bias_startup (own) | at most 10 us | 6.327 us | ss_cold, eco, ramp 2 us |
| psr_10mhz_fast_cancelled (own) | at most -22 dB | -22.89 dB | ff_hot, 10 mA, fast |
| psr_10mhz_fast_low_supply (own) | at most -18 dB | -28.05 dB | ff_hot, 10 mA, fast, 1.15 V |
| phase_margin_low_supply (own) | at least 45 deg | 53.35 deg | ff_cold, 0.5 mA, fast, 1.15 V |
| model_psr_1mhz (own) | at most -26 dB | -40.39 dB | ff_hot |
| psr_1mhz_fast_cancelled (own) | at most -33 dB | -40.35 dB | ff_hot, 10 mA, fast |
| model_psr_1mhz_cancelled (own) | at most -33 dB | -40.39 dB | ff_hot |
| psr_1mhz_fast_light (own) | at most -26 dB | -35.94 dB | ff_hot, 0.5 mA, fast |
| phase_margin_light_load (own) | at least 45 deg | 56.25 deg | ff_cold, 0.1 mA, fast |
| phase_margin_minimum_load (own) | at least 45 deg | 56.45 deg | ss_cold, 0.3 mA, fast |
| load_step_from_idle (own) | at most 200 mV | 192.3 mV | ff_hot, from 10 uA, fast |
| load_step_from_idle_low_supply (own) | at most 200 mV | 233.1 mV, missed | ff_hot, from 10 uA, fast, 1.15 V |
| load_step_low_supply (own) | at most 200 mV | 166.7 mV | ff_hot, fast, 1.15 V |
| load_release (own) | at most 200 mV | 803.1 mV, missed | ss_cold, hold 0.2 us, fast |
| load_release_low_supply (own) | at most 200 mV | 632.2 mV, missed | ff_cold, hold 0.2 us, fast, 1.15 V |
| load_blip_ring (own) | at most 1 mV | 3.957e-06 mV | ss_hot, fast, after a release |
| phase_margin_idle (own) | at least 45 deg | 51.18 deg | ff_cold, 0.45 mA, fast |
| phase_margin_no_load_mismatch (own) | at least 45 deg | 55.4 deg | ff_hot, 0 mA, fast, sample 19 |
| phase_margin_mismatch (own) | at least 45 deg | 50.64 deg | ff_hot, 0.5 mA, fast, sample 23 |
| regulation_no_load (own) | 0.935 to 0.965 V | 0.9548 V | ff_hot, 0 mA, fast |
| trim_step (own) | 0.8 to 1 mV | 0.9742 mV | tt, 5 mA, eco |
| trim_range_up (own) | at least 12 mV | 12.22 mV | ff_cold, 5 mA, eco |
| trim_range_down (own) | at least 12 mV | 13.19 mV | ff_cold, 5 mA, eco |
| trim_monotonic (own) | at least 0.1 mV | 0.7904 mV | ff_cold, 5 mA, fast |
| trim_trimmed_3sigma (own) | -1 to 1 mV | -0.9135 mV | tt, 5 mA, eco, 3sigma of 30 samples |
| trim_settling (own) | at most 5 us | 0.01155 us | ff_hot, 5 mA, fast |
| trim_excursion (own) | at most 1 | 0.3304 | ff_cold, 5 mA, fast |
| trim_extremes_psr_1mhz (own) | at most 1 dB | 12.23 dB, missed | ss_hot, 10 mA, fast |
| trim_extremes_psr_10mhz (own) | at most 1 dB | 2.251 dB, missed | ss_hot, 10 mA, fast |
| trim_extremes_psr_100khz (own) | at most 1 dB | 12.94 dB, missed | ss_hot, 10 mA, eco |
| trim_extremes_phase_margin (own) | at most 2 deg | 4.813 deg, missed | ss_hot, 10 mA, eco |
| trim_extremes_iq (own) | at most 2 % | 0.6761 % | ff_cold, 0.5 mA, eco |

The project's own rows come from the design reviews and the issues that
built each part: the cancelled rows hold the level that the cancellation
gives and catch the compensation and output-capacitor faults, the low-supply
rows hold fast silicon at 1.15 V (doc/crossings.rst), the model rows hold the
model's own PSR at 1 MHz, the light-load and no-load rows hold the loop from
no load to 10 mA, and the trim rows hold the output trim.

The output trim steps VDD - VSSR by 0.948 mV (fast) and 0.974 mV (eco) at tt,
from 0.82 mV at ff_cold to 1.52 mV at ff_hot in eco mode, and every code step
raises it (the smallest is 0.79 mV, at ff_cold). The range from code 0 is at
least -13.2 and +12.2 mV at every corner. The trim search takes 30 mismatch
samples at tt from three sigma of 6.1 mV (fast) and 5.8 mV (eco) about their
means to 0.85 and 0.88 mV; with the means, the worst bound is -0.913 mV
(eco). A code loaded through trim_control in d_cosim settles into 0.2 mV of
its new level within 12 ns, and goes at most 0.33 of a step past it
(ff_cold). The logic's five locked rows are met: no bench failure, no unknown
output after reset, no route violation, 7.03 ns of setup slack at the slow
corner and 0.15 ns of hold slack at the fast corner.

Seven of the project's rows are missed and stand in signoff/pending. Three
are transient rows from earlier releases: a load that returns 0.2 us after a
release from 10 mA to 10 uA (load_release, 803.1 mV at ss_cold;
load_release_low_supply, 632.2 mV at ff_cold and 1.15 V, where a hold of
2 us at ff_hot also reads 215.2 mV), and the step from 10 uA to 10 mA at
ff_hot and 1.15 V (load_step_from_idle_low_supply, 233.1 mV). With the bias
reference as a schematic, load_release read 427 mV at ss_cold on the same
commit: the drawn bias reference made it worse, and the cause is not yet
found (design notes, "Bias reference drawn"). Four rows hold the binding rows
at the extreme trim codes against code 0 at ss_hot and ff_cold: PSR at 1 MHz
moves 12.23 dB, at 10 MHz 2.25 dB, at 100 kHz in eco mode 12.94 dB, and the
phase margin 4.81 deg, all at ss_hot. An ideal shift of the reference by the
same ±19 mV already moves PSR at 1 MHz by 5.8 dB and the eco phase margin by
3.6 deg there, so those rows cannot be met by any trim that moves the
output. The attempts are in [doc/design_notes.rst](doc/design_notes.rst).

Against the previous release (CI run on commit d80e22f, bias reference and
trim DAC as schematics, the other blocks as single extracted fingers), the
phase margins rise by about 5 deg (phase_margin from 46.57 to 51.60 deg),
because the single fingers had overstated the pass gate's capacitance
(design notes, "Single fingers in the extracted netlists"). psr_1mhz_fast
reads -40.35 dB against -40.37 dB, psr_10mhz_fast -22.89 against -22.47 dB,
iq_fast 358.2 against 358.3 uA and iq_eco 56.2 against 56.3 uA.

The drawn blocks and the macro have rows of their own, judged on their
extracted netlists (Magic's, finger by finger) in the same CI run:

| configuration | row | limit | worst |
|---|---|---|---|
| error_amplifier | amplifier_stage1_ripple | at most -27 dB | -34.17 dB (ss_hot, fast) |
| error_amplifier | amplifier_lu_b | at most 20 um | 6.0 um |
| error_amplifier | amplifier_wide_metal_spacing | 0 | 0 |
| pass_device | pass_gain (gm x ro at 10 mA, 0.2 V) | at least 8.2 | 8.45 (ff_hot) |
| pass_device | pass_lu_b | at most 20 um | 5.5 um |
| pass_device | pass_wide_metal_spacing | 0 | 0 |
| output_capacitor | capacitor_error | within 5 % | +0.16 % (ff_cold) |
| output_capacitor | capacitor_wide_metal_spacing | 0 | 0 |
| idle_load | idle_load_lu_b | at most 20 um | 6.0 um |
| idle_load | idle_load_wide_metal_spacing | 0 | 0 |
| bias_reference | bias_current_error (each bias current against the schematic's) | at most 10 % | 0.58 % (ff_hot) |
| bias_reference | bias_lu_b | at most 20 um | 6.0 um |
| bias_reference | bias_wide_metal_spacing | 0 | 0 |
| trim_dac | trim_dac_step_error (current step against the schematic's, tt) | within 5 % | -0.53 % (eco) |
| trim_dac | dac_lu_b | at most 20 um | 6.4 um |
| trim_dac | dac_wide_metal_spacing | 0 | 0 |
| ground_regulator | macro_psr_1mhz_fast (whole macro extracted, 10 mA, fast) | at most -26 dB | -40.22 dB (ff_hot) |
| ground_regulator | macro_lu_b | at most 20 um | 6.4 um |
| ground_regulator | macro_wide_metal_spacing | 0 | 0 |

Every drawn block and the macro pass the kit's DRC (main and extra rules,
with the recommended rules on) and match their schematics in LVS; the macro's
LVS includes the trim logic's standard cells, and its LEF abstract passes the
sign-off's lef check. The output capacitor's row has no LU.b figure, because
the array holds no N+ area.

| cell | size | area | wiring capacitance |
|---|---|---|---|
| error_amplifier | 128.4 x 150.8 um | 19,367 um2 | 406 fF |
| pass_device | 43.8 x 33.9 um | 1,483 um2 | 402 fF |
| output_capacitor | 424.2 x 375.7 um | 159,363 um2 | 1,455 fF |
| idle_load | 109.2 x 227.1 um | 24,783 um2 | 498 fF |
| bias_reference | 191.5 x 145.2 um | 27,817 um2 | 2,122 fF |
| trim_dac | 175.1 x 137.5 um | 24,074 um2 | 2,017 fF |
| trim_control (hardened) | 95 x 95 um | 9,025 um2 | |
| ground_regulator (macro) | 474.7 x 809.4 um | 384,162 um2 | 8,046 fF |

The IP holds 167,300 um2 of MIM, under the 174,800 um2 that the kit's DRC
allows in one GDS (MIM.gR), which the macro's DRC checks: the output
capacitor 142,830 um2 (30 units of 69 um), Cc 15,876 um2 (2 fixed and 2
switched units of 63 um) in the error amplifier, the idle load's filter
5,929 um2 (two halves of 77 by 38.5 um, as the kit's largest single MIM is 75
by 75 um), and the IBN and IBC hold capacitors 2,665 um2 (2 units of
36.5 um) in the bias reference. The trim DAC holds no MIM.

The macro puts the hardened logic, the trim DAC and the bias reference in a
bottom row, the idle load and the error amplifier above a routing channel in
which every net between blocks has one Metal3 track, the pass device at the
top left with its VSS strap to the west edge and its VSSR strap up to
TopMetal1, and the output capacitor over them. The hand estimate of the
straps' resistance is in the design notes ("Straps for the load current").

![ground regulator macro](doc/ground_regulator.png)

![error amplifier layout](doc/error_amplifier.png)

![pass device layout](doc/pass_device.png)

![output capacitor layout](doc/output_capacitor.png)

![idle load layout](doc/idle_load.png)

![bias reference layout](doc/bias_reference.png)

![trim DAC layout](doc/trim_dac.png)

Planted faults run in every sign-off, each on a patched copy:

| fault | patch | caught by | figure with the fault |
|---|---|---|---|
| output_capacitor_to_vss | output capacitor returned to VSS | psr_10mhz_fast_cancelled | -15.86 dB at ss_hot |
| compensation_cc_transistors | Cc drawn at four times its value | psr_1mhz_fast_cancelled | -30.14 dB at ff_hot |
| compensation_cc_model | the same patch, model refitted | model_psr_1mhz_cancelled | -29.98 dB at ff_hot |
| replica_diode | replica's drain tied back to its gate | psr_1mhz_fast_cancelled | -29.11 dB at ss_hot |
| idle_filter_bypassed | idle load's gate taken ahead of its filter | phase_margin_idle | 33.67 deg at ss_cold, 10 uA, eco (14 of 30 runs below 45) |
| trim_shadow_every_edge | shadow register loads on every SCK edge | trim_logic_bench | 2945 failures |
| ties_one_side (pass_device) | substrate ties at one end only | pass_lu_b | 30.7 um |

With the ro path cancelled, neither the capacitor returned to VSS nor four
times Cc fails the specification's own rows any more (design notes, "Faults
that the cancellation hides"), so both gate on the project's cancelled rows.

## Ports of ground_regulator

ground_regulator is the whole macro: the analog core (regulator_core) and
its hardened trim logic. Its xschem symbol is circuit/ground_regulator.sym,
its LVS netlist circuit/ground_regulator.spice, and `make lef` writes its
abstract into build/lef/ground_regulator.lef. The pins' layers and places,
read from that LEF, are in the datasheet.

| pin | direction | range | function |
|---|---|---|---|
| VDD | supply | 1.15 to 1.32 V | clean supply, top of the regulated domain |
| VSS | supply | 0 V with ripple | noisy ground and substrate |
| VSSR | output | VDD - 0.95 V | regulated return rail, no load to 10 mA |
| SENSE | input | tied to VSSR | Kelvin sense of VSSR at the load, the error amplifier's input |
| VREF | input | VDD - 0.95 V | reference, drives a PMOS gate |
| MODE | input | VSS or VDD | high selects fast bias, low selects eco bias |
| EN | input | VSS or VDD | high enables; low turns the bias off, the stage 1 output to VDD and the pass gate to VSS |
| RST_N | input | VSS or VDD | low clears the trim code to 0 |
| SCK | input | VSS or VDD | serial clock of the trim code |
| SDI | input | VSS or VDD | serial data of the trim code, MSB first |
| LD | input | VSS or VDD | loads the shifted code at an SCK rising edge |
| SDO | output | VSS or VDD | serial read-back |

SENSE must be joined to VSSR at the load. VSSR and VDD are pins on
TopMetal1, VSS on Metal4 at the macro's west edge, SENSE, VREF, MODE and EN
on Metal3 at its west edge, and the serial pins on Metal2 at its south edge.
The load current enters VSSR on the TopMetal1 strap over the pass device, so
join the load's return there with wide metal.

The core, regulator_core (circuit/regulator_core.spice), takes the trim code
on five pins TRIM4 to TRIM0 (two's complement, 0 untrimmed), which the
regulator's benches drive directly through 1 kohm. The loop bench opens the
loop between SENSE and VSSR with a zero-volt probe.

## Output trim

Each code step moves VDD - VSSR by about 0.95 mV at tt in either mode, from
code -16 (lowest) to +15 (highest). A positive code raises VDD - VSSR. The
step follows gm1 / ID of the input pair, so it is about 0.82 mV at the cold
fast corner and up to 1.5 mV at ff_hot in eco mode. The trim DAC sinks a
current from each side of stage 1, above its cascodes, and MODE changes the
number of unit fingers so that the step stays the same in both modes. Trim
a part at tt in the mode it will run in: read VDD - VSSR at code 0, divide
the error by the step, round, and load the code. doc/trim_drift.rst gives
how far a part trimmed at tt moves at the other corners (`make trim-drift`).
It was recorded on commit 04e4adf, before each DAC unit's fingers were merged
into two devices, and has not been run again on this release's commit.

The code comes from trim_control (rtl/trim_control.sv), a serial port in
the digital domain. It is hardened by the kit's OpenROAD flow and placed in
the macro, where its outputs TRIM[4:0] drive the trim DAC.

| pin | direction | function |
|---|---|---|
| RST_N | input | low clears the shift and shadow registers to code 0 at once |
| SCK | input | serial clock, up to 50 MHz, rising edge active |
| SDI | input | serial data, the code's MSB first |
| LD | input | high at an SCK rising edge loads the shadow register from the shift register, which then holds |
| SDO | output | bit 4 of the shift register, for read-back and chaining |
| TRIM[4:0] | output | the shadow register, to the trim DAC inside the macro |

To load a code, shift its five bits in on five SCK edges with LD low, then
give one SCK edge with LD high. TRIM changes once on that edge, however long
LD stays high. The flow's constraints, with a 5 % derate at the slow and
fast corners, give the interface below, referred to the SCK rising edge at
the pins.

| parameter | min | max |
|---|---|---|
| SCK period | 20 ns | |
| SDI and LD setup to SCK rising | 8 ns | |
| SDI and LD hold after SCK rising | 1 ns | |
| RST_N release before SCK rising (recovery) | 8 ns | |
| RST_N release after SCK rising (removal) | 1 ns | |
| SCK rising to SDO valid | | 12 ns |
| SCK rising to SDO change | 1 ns | |
| SCK rising to TRIM valid | | 12 ns |

The hardened block is 95 by 95 um. flow/trim_control/pins.tcl fixes its
pins on Metal2 at the die edge, each 0.2 um wide and 0.72 um deep: TRIM[4]
to TRIM[0] on the north edge and RST_N, SCK, SDI, LD and SDO on the south
edge, both groups centred at x = 15.84, 31.68, 47.52, 63.36 and 79.20 um.
VDD and VSS reach the block on TopMetal1 and TopMetal2, as the kit's power
grid draws them; the macro meets VDD on the west side of its outer ring and
VSS at the north end of the stripe at x = 30.26 to 32.46 um. `make flow`
runs the flow into build/flow, copies its 6_final.gds to
build/flow/trim_control.gds, and writes its 6_final.v as the subcircuit
trim_control of kit cells (flow/trim_control/netlist.py) into
build/flow/trim_control.spice, which the macro's LVS netlist includes.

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

Run the sign-off alone (it draws the layouts, compiles the model and compiles
the trim control first), draw the layouts into build/gds, or compile the
Verilog-A model into build/model:

    make signoff
    make layout
    make model

Compile the trim control for ngspice's d_cosim into build/logic, with Icarus
Verilog 13 and ngspice's ivlng shim. The target also writes
build/logic/trim_control.spice, the model card that a deck includes through
$ROOT, and fails if the ports of rtl/trim_control.sv no longer come in the
order that the decks wire:

    make logic

Harden the trim logic with the kit's OpenROAD flow (FLOW_HOME, by default
/opt/orfs/flow) into build/flow, assemble the macro from the drawn blocks and
the hardened logic into build/gds/ground_regulator.gds
(layout/ground_regulator.py), and write its LEF abstract with Magic into
build/lef, the pins from the labelled pin shapes and the rest of its metal as
obstructions:

    make flow
    make macro
    make lef

`make lef LEF_CELL=error_amplifier` writes the abstract of one drawn block
instead.

benches/trim_step.sp runs the trim control in d_cosim on the regulator, in
fast mode at 5 mA. RST_N holds TRIM at code 0 for the first 0.2 us, then the
serial port loads code +1 at 2.1 us and code 0 at 8.1 us. measure/trim_step.py
checks that the TRIM pins hold the codes as loaded and that VDD - VSSR
regulates before the first load, then reads each step's size, its settling
from the loading SCK edge into 0.2 mV of the new level, and its excursion
past the new level. The rows trim_settling and trim_excursion judge the worse
of the two steps at every corner, and `make signoff` compiles the logic
first. The sign-off links the .vvp into each run folder, so run the bench
through it:

    signoff sim signoff/regulator.toml trim_step --corner tt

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
    signoff run signoff/idle_load.toml
    signoff run signoff/trim_dac.toml
    signoff run signoff/bias_reference.toml
    signoff run signoff/ground_regulator.toml

MODE and EN are pins, buffered by transistor inverters inside the bias
reference. The output trim's control logic, rtl/trim_control.sv, is the
design's only logic. Two command benches judge it in signoff/regulator.toml:
trim_logic runs its self-checking bench and its reset test in Icarus, and
trim_flow runs it through OpenROAD-flow-scripts (flow/trim_control/) and reads
the route violations and the slow and fast slacks from the flow's final
reports. The planted fault trim_shadow_every_edge must fail the row
trim_logic_bench.
The command bench trim_extremes (measure/trim_extremes.py) runs
benches/psr.sp, loop.sp and iq.sp at trim codes -16, 0 and +15, in the
binding rows' modes and loads, at ss_hot and ff_cold; its rows hold the
largest move from code 0 to 1 dB, 2 deg and 2 %.
The sign-off prints logic, liberty, arcs and reference as not applicable.

## Files

| folder | contents |
|---|---|
| circuit/ | one subcircuit per block; regulator_core.spice, which wires the analog blocks; ground_regulator.spice, the macro with its trim logic; ground_regulator.sym, the macro's xschem symbol |
| benches/ | one ngspice deck per bench; benches/block/ holds the drawn blocks' own benches, benches/macro/ the macro's PSR deck, benches/model/ the model bench's decks, benches/logic/ the trim logic's and flow's command benches |
| measure/ | the post scripts that turn each bench's data into figures; trim_search.py, the trim search's command bench; trim_drift.py, which records the drift of trimmed parts |
| model/ | ground_regulator.va, the Verilog-A model; fit.py, which fits its parameters; bench.py, the model bench |
| rtl/ | trim_control.sv, the trim's control logic; its self-checking bench and its reset test |
| flow/ | trim_control/, the logic's configuration, SDC and pin placement for OpenROAD-flow-scripts, and netlist.py, which writes the routed logic as a SPICE subcircuit |
| layout/ | one drawing script a block (error_amplifier.py, pass_device.py, idle_load.py, output_capacitor.py, bias_reference.py, trim_dac.py) with their shared helpers in common.py; ground_regulator.py, which assembles the macro; rules.py, which measures LU.b and the wide-metal spacing; lef.tcl, Magic's LEF abstract; plot.py |
| tests/ | pytest tests of the measurements, the rule script and the datasheet generator; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and corners, and the pending list |
| doc/ | the datasheet and its generator, the design review table, the design notes, the crossings, the drift of trimmed parts and the layout plots |

circuit/output_capacitor.spice is generated by circuit/make_output_capacitor.py
(`make output-capacitor`), and layout/output_capacitor.py draws the array
from the same constants. The layout pictures, doc/CELL.png for each drawn cell and
for the macro, are generated by layout/plot.py from the drawn GDS
(`make plots`). The
datasheet's PNGs and its tables doc/datasheet_*.rst are generated by
doc/datasheet.py (`make datasheet`), and doc/trim_drift.rst by measure/trim_drift.py
(`make trim-drift`). GDS, the compiled model, extracted
netlists, the compiled logic and waveforms are built in build/ and never
committed.

## Continuous integration

.ci/run installs the system packages, checks that Icarus Verilog 13,
ngspice's Icarus shim, xschem and OpenROAD-flow-scripts with the ihp-sg13g2
platform (FLOW_HOME, by default /opt/orfs/flow) are installed, then runs
`make check`: the pytest tests, the layouts and their merged netlists, the
hardened logic, the macro and its LEF, and `signoff run` on
signoff/pass_device.toml, signoff/error_amplifier.toml,
signoff/output_capacitor.toml, signoff/idle_load.toml,
signoff/bias_reference.toml and signoff/trim_dac.toml, then on
signoff/regulator.toml and, beside it, signoff/ground_regulator.toml. Its
last lines print signoff/pending. The CI run of this release (commit
9c8ffdc, clean clone, empty HOME, 8 cores) took 687 s for `make check`,
against an aim of 30 minutes. Its regulator sign-off spent 392 s on its rows
and 155 s on its six faults, and the macro's sign-off 106 s on its rows, by
the sign-off's own count. Read from the file times of its run folders, the
regulator's row runs add up to about 3,000 core-seconds: the loop bench's 138
runs about 630 s, the mismatch bench's 300 runs about 500 s and the trim
search's 60 runs about 370 s. The first CI run with every block drawn
(commit 88cd962) simulated the extracted blocks finger by finger and took
2,407 s; doc/design_notes.rst, "Single fingers in the extracted netlists",
gives what was changed.
