Ground regulator datasheet
==========================

A ground-side linear regulator for IHP SG13G2. It sits beside a
power-management chip whose ground, VSS, carries the ripple of a buck
converter, and it gives a load domain a quiet return rail. An NMOS pass device
between VSS and the regulated rail VSSR holds the domain between the clean
supply VDD and VSSR at 0.95 V, so the domain rides with VDD and not with the
ground ripple. It needs no off-chip capacitor.

MODE selects one of two bias settings. Fast mode rejects ripple at 1 MHz.
Eco mode draws about a sixth of the quiescent current and still rejects
ripple at 100 kHz. MODE and EN are pins, buffered by transistor inverters
inside the bias reference. A 5-bit output trim moves VDD - VSSR in steps of
about 0.95 mV, loaded through a small serial port (trim_control) that is
hardened in the kit's standard cells.

Block diagram
-------------

::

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

     idle_load: VDD into VSSR while the load is light, LIGHT to the amplifier's
     switched Cc, ICLAMP and KICK to its stage 1 clamp

Stage 1 of the error amplifier is referred to VDD, and stage 2 drives the pass
gate from a replica of one pass-device unit, whose drain a cascode holds just
below VSSR. A VSS step therefore moves the pass device's gate by
1 + 1/(gm ro) times the step, which cancels the current that its output
resistance would let through, and the loop removes what is left.

The idle load keeps the pass device conducting when the domain idles. A
cascoded copy of one pass-device finger senses the pass current against a
threshold from the bias reference (0.4 mA in fast mode, 0.2 mA in eco mode).
Below it, a PMOS from VDD sources the shortfall, three times over, into VSSR
through a 36 kHz filter, so with no load the pass device carries about 0.3 mA
in fast mode and 0.17 mA in eco mode, and above about 0.4 mA the idle load is
off. While it conducts, its LIGHT flag switches two more Cc units into the lag
network, which halves the lag zero where the unity-gain frequency falls toward
it. After a release from a heavy load, a comparator arms a clamp that holds
stage 1 at the edge of stage 2, and the clamp's current turns the idle load
on at once, so the loop picks up again as soon as VSSR is back.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.15 to 1.32 V
     - clean supply, top of the regulated domain
   * - VSS
     - supply
     - 0 V with ripple
     - noisy ground and substrate
   * - VSSR
     - output
     - VDD - 0.95 V
     - regulated return rail of the load domain
   * - SENSE
     - input
     - joined to VSSR
     - Kelvin sense of VSSR at the load, the error amplifier's input
   * - VREF
     - input
     - VDD - 0.95 V
     - reference, drives a PMOS gate
   * - MODE
     - input
     - VSS or VDD
     - high selects fast bias, low selects eco bias
   * - EN
     - input
     - VSS or VDD
     - high enables; low turns the bias off, stage 1 to VDD and the pass gate
       to VSS
   * - RST_N
     - input
     - VSS or VDD
     - low clears the trim code to 0
   * - SCK, SDI, LD
     - input
     - VSS or VDD
     - serial clock, data (MSB first) and load of the trim code
   * - SDO
     - output
     - VSS or VDD
     - serial read-back of the trim code

The layer and place of each pin, from the macro's LEF abstract (``make lef``):

.. include:: datasheet_pins.rst

Electrical characteristics
--------------------------

Every row of the specification, with the project's own rows, from the whole
sign-off run named at the head of the table. A row with a limit gives its
worst value over the five corners and the row's conditions. A row whose limit
reads "reported" gates nothing, and gives the smallest and the largest value
of the run, with where each falls. "From" says which netlist made the figure:
the regulator's rows simulate every analog block from the netlist extracted
from its drawn layout (the extracted core), with each device's parallel
fingers merged into the schematic's devices, and with the wiring between the
blocks as the schematic draws it. With the pass device's fingers as the
extractor writes them, one device each, the phase margin reads about 5 deg
lower: 46.8 against 51.6 deg at ff_cold, fast mode, 0.5 mA, from the loop
bench on the extracted layout at commit e6969cb (design notes, "Single
fingers in the extracted netlists"). The macro's own row,
macro_psr_1mhz_fast, simulates the whole macro extracted, with its straps,
its routing channel and the hardened trim logic held in reset. The model rows
come from the Verilog-A model fitted at each corner.

.. include:: datasheet_results.rst

Rejection
---------

.. image:: datasheet_psr.png

PSR from 1 kHz to 10 MHz at the typical corner, in both modes at 0.5 and
10 mA, from the Verilog-A model (model/ground_regulator.va) with its
parameters fitted from block simulations of the extracted amplifier, pass
device and output capacitor. The circles are the transistors' own PSR at 100 kHz, 1 MHz and 10 MHz,
simulated in the same run. The model's error against the transistors at each
corner:

.. include:: datasheet_model.rst

The model is linear about the load at which it is fitted, so a curve holds
for that load only. Its largest errors in the table are at DC in eco mode,
where the model reads lower than the transistors.

Verilog-A model
---------------

model/ground_regulator.va has the ports of ground_regulator and compiles
with OpenVAF (``make model``). It is the regulator's small-signal circuit
about one load current:

.. list-table::
   :header-rows: 1

   * - Part
     - Equations
     - Fitted from
   * - stage 1
     - gain a1 into a node with capacitance to VDD (c1) and to VSS (c1v), and
       Cc in series with Rz to VDD; the offset vos and a coupling kv from VSS
     - the error amplifier at its operating point: the response of its stage
       1 output to FB and to VSS
   * - stage 2 and gate
     - gm5 from stage 1 into the replica's conductance gm6 to VSS, with gds5
       to VDD and cg to VSS
     - the same runs, and a current driven into the GATE pin
   * - replica
     - gdsr (VSSR - VSS) into the gate node: the replica's drain follows VSSR
       through its cascode, so a ripple v on VSS lifts the gate by
       v gdsr / gm6, which cancels the pass device's gds
     - the amplifier's gate response to VSSR, driven alone
   * - pass device
     - gm and gds between VSSR and VSS, with Cgs, Cgd and Cds
     - the pass device alone, its gate and drain held at the amplifier's
       operating point and driven in turn
   * - output capacitor
     - Cout from VSSR to VDD
     - the output capacitor alone
   * - supply current
     - iq from VDD to VSS
     - the amplifier's operating point
   * - trim
     - the code times a step added to VDD - VSSR; the code is read from
       TRIM4 to TRIM0, each pin's share of the supply a bit, bit 4 weighing
       -16, so it is continuous
     - the amplifier's offset at codes -16, 0 and +15: the least-squares
       slope through code 0, fast and eco

The amplifier's runs hold its operating point through the pass device, the
output capacitor and the load at DC only: a 1 GH choke isolates the pass gate,
a 1 F capacitor holds FB to its source above 1 uHz, and another holds VSSR to
VDD, or drives it for the replica's run. Stage 1's node is not
a pin, so only time constants are seen there: the model scales its network to
r1 = 1 Mohm, and c1, c1v, Cc and Rz are the values on that scale.

MODE blends the fast and eco parameter sets with a tanh of its voltage about
mid-supply, 50 mV wide, and EN scales the pass current and iq the same way;
the model has no events. The model bench (``signoff sim
signoff/regulator.toml model``) fits both modes at 0.5 and 10 mA at each
corner from the run's netlists, writes a .model card per load, and runs the
model's PSR deck and the transistors' PSR deck side by side. It prints the
fitted trim step at 10 mA as trim_step_fast_mv and trim_step_eco_mv; at tt
they came out as 0.948 and 0.975 mV in the CI run of commit 9c8ffdc
(extracted core).

Output trim
-----------

The trim DAC sinks a copy of the input pair's tail current, in units, from
both sides of stage 1 above its cascodes. The two sides differ by twice the
code in units, which acts as an input offset of stage 1. A unit copies one
tail unit, so the step follows gm1 / ID of the pair and grows with
temperature. MODE adds unit fingers in eco mode, so the step is nearly the
same in both modes.

.. include:: datasheet_trim.rst

The trim search (bench trim_search) trims each of 30 mismatch samples at tt
from its error at code 0 and its own step, and checks the code it finds. A
part trimmed at tt and held at the other corners drifts as doc/trim_drift.rst
records (``make trim-drift``).

trim_control (rtl/trim_control.sv) loads the code. Shift the five bits in,
MSB first on SDI, on SCK rising edges with LD low, then give one SCK rising
edge with LD high. RST_N low clears the code to 0.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RST_N
     - input
     - low clears the shift and shadow registers to code 0 at once
   * - SCK
     - input
     - serial clock, up to 50 MHz, rising edge active
   * - SDI
     - input
     - serial data, MSB first
   * - LD
     - input
     - high at an SCK rising edge loads TRIM from the shift register, which holds
   * - SDO
     - output
     - bit 4 of the shift register, for read-back
   * - TRIM[4:0]
     - output
     - the code, to the trim DAC inside the macro (the core's TRIM4 to TRIM0)

.. list-table:: Serial timing at the pins, 5 % derate, slow and fast corners
   :header-rows: 1

   * - Parameter
     - Min
     - Max
   * - SCK period
     - 20 ns
     -
   * - SDI and LD setup to SCK rising
     - 8 ns
     -
   * - SDI and LD hold after SCK rising
     - 1 ns
     -
   * - RST_N release before SCK rising (recovery)
     - 8 ns
     -
   * - RST_N release after SCK rising (removal)
     - 1 ns
     -
   * - SCK rising to SDO valid
     -
     - 12 ns
   * - SCK rising to SDO change
     - 1 ns
     -
   * - SCK rising to TRIM valid
     -
     - 12 ns

Transient response
------------------

.. image:: datasheet_transients.png

At the typical corner, from the transistors with the extracted core: a 0.5 to
10 mA load step with 10 ns edges in fast mode, start-up from a VDD ramp and
from EN, and a mode change at 5 mA.

Currents and matching
---------------------

.. include:: datasheet_currents.rst

The mismatch samples use the kit's mismatch models with fixed seeds; the row
mismatch_3sigma holds mean plus and minus three sigma at every corner.

Layout
------

Every analog block is drawn from the kit's PCells by its own script in
layout/, and layout/ground_regulator.py assembles the macro from them and
from the trim logic that the kit's OpenROAD flow hardens. The logic, the trim
DAC and the bias reference sit in a bottom row, the idle load and the error
amplifier above a routing channel in which every net between blocks has one
Metal3 track, the pass device at the top left, and the output capacitor over
them. The macro passes the kit's DRC and LVS (with the logic's standard
cells) in its own sign-off, signoff/ground_regulator.toml.

.. include:: datasheet_layout.rst

The IP holds 167,300 um2 of MIM, under the 174,800 um2 that the kit's DRC
allows in one GDS with the recommended rules (MIM.gR):

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Block
     - MIM area
   * - output capacitor, 30 units of 69 by 69 um
     - output_capacitor
     - 142,830 um2
   * - Cc, 2 units of 63 by 63 um and 2 switched units
     - error_amplifier
     - 15,876 um2
   * - idle load filter, 2 halves of 77 by 38.5 um
     - idle_load
     - 5,929 um2
   * - IBN and IBC hold capacitors, 2 units of 36.5 by 36.5 um
     - bias_reference
     - 2,665 um2

A chip that carries the IP therefore keeps 7,500 um2 of MIM for itself.

.. image:: ground_regulator.png

.. image:: error_amplifier.png

.. image:: pass_device.png

.. image:: idle_load.png

.. image:: output_capacitor.png

.. image:: bias_reference.png

.. image:: trim_dac.png

What is not done
----------------

The regulator's rows simulate the drawn blocks extracted one by one and
wired as the schematic draws them; only macro_psr_1mhz_fast runs on the whole
extracted macro with its top-level wiring.

The load returning 0.2 us after a release from 10 mA misses 200 mV at every
corner (803 mV at ss_cold), and at ff_hot with VDD at 1.15 V a hold of 2 us
reads 215 mV; the step from 10 uA to 10 mA misses it at ff_hot with VDD at
1.15 V (rows load_release, load_release_low_supply and
load_step_from_idle_low_supply, in signoff/pending with their figures). The
drawn bias reference took load_release from 427 to 803 mV at ss_cold, and
the cause is not yet found.

At the extreme trim codes the binding rows move by more than the project's
rows allow at ss_hot: PSR at 1 MHz by 12.23 dB, at 10 MHz by 2.25 dB, at
100 kHz in eco mode by 12.94 dB, and the eco phase margin by 4.81 deg. Part
of each move comes from the output level itself, which any trim moves, and
the four rows stand in signoff/pending (design notes, "Rejection at the
extreme trim codes"). Every other row of the specification and of the project
is met in the run named in the tables.
