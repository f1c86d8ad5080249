* Error amplifier at its operating point, for the model's parameters

.include ../../circuit/bias_reference.spice
.include ../../circuit/error_amplifier.spice
.include ../../circuit/pass_device.spice
.include ../../circuit/output_capacitor.spice
.include ../../circuit/trim_dac.spice
.param mode=1 iload=10m code=0

* Supplies, quiet until an analysis drives one
vdd vdd 0 {vdd}
vss vss 0 0 ac 0

* Reference and pins through their source resistance
vref vdd vref_source 0.95
rref vref_source vref 1k
vmode mode_source vss {mode*vdd}
rmode mode_source mode 1k
ven en_source vss {vdd}
ren en_source en 1k

* Trim code through its source resistance, two's complement
.param unsigned={code+32}
vtrim4 trim4_source vss {vdd*(floor(unsigned/16)-2*floor(unsigned/32))}
vtrim3 trim3_source vss {vdd*(floor(unsigned/8)-2*floor(unsigned/16))}
vtrim2 trim2_source vss {vdd*(floor(unsigned/4)-2*floor(unsigned/8))}
vtrim1 trim1_source vss {vdd*(floor(unsigned/2)-2*floor(unsigned/4))}
vtrim0 trim0_source vss {vdd*(unsigned-2*floor(unsigned/2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* Amplifier with its bias reference
xbias vdd vss en mode ibn ibc ibp ith ikick en_buf en_bar mode_buf mode_bar bias_reference
xdut vdd vss vref fb gate gate cascode vdd vssr ibn ibc ibp vdd vss en_buf en_bar mode_bar stage1 mirror error_amplifier
xtrim vdd vss ibp ibc vref stage1 mirror trim4 trim3 trim2 trim1 trim0 mode_bar trim_dac

* Hold the operating point through the pass device at DC only
* 1 GH passes the gate voltage at DC and isolates the pass gate above 1 Hz, so
* the amplifier's gate node carries only its own load in the AC runs.
lgate gate pass_gate 1g
xpass vssr pass_gate vss pass_device
xcout vssr vdd output_capacitor

* Load with a resistor
* An ideal sink leaves VSSR with almost no conductance once the replica cancels
* the pass device's, and the operating point then fails to converge at the slow,
* cold corners in eco mode. VSSR is held at AC, so the load type does not enter
* the fit.
rload vdd vssr {0.95/iload}

* Hold VSSR at VDD above 1 uHz, or drive it
cvssr vssr vssr_drive 1
vvssr vssr_drive vdd 0 ac 0

* FB follows VSSR at DC and the FB source above 1 uHz
rfilter vssr fb 1meg
cfilter fb fb_drive 1
vfb fb_drive vdd 0 ac 0
.nodeset v(vssr)={vdd-0.95} v(fb)={vdd-0.95}

* Current into the gate node
igate 0 gate 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let offset_v = v(fb) - v(vref)
let vds_v = v(vssr) - v(vss)
let vgs_v = v(gate) - v(vss)
let supply_v = v(vdd) - v(vss)
let supply_a = -i(vdd)
print offset_v vds_v vgs_v supply_v supply_a > amplifier_op.txt

* Drive FB
alter vfb acmag = 1
ac dec 20 1k 100meg
let stage1 = v(stage1) - v(vdd)
let gate = v(gate) - v(vss)
wrdata amplifier_fb.dat stage1 gate

* Drive VSS
alter vfb acmag = 0
alter vss acmag = 1
ac dec 20 1k 100meg
let stage1 = v(stage1) - v(vdd)
let gate = v(gate) - v(vss)
wrdata amplifier_vss.dat stage1 gate

* Drive the gate node with current
alter vss acmag = 0
alter igate acmag = 1
ac dec 20 1k 100meg
let stage1 = v(stage1) - v(vdd)
let gate = v(gate) - v(vss)
wrdata amplifier_gate.dat stage1 gate

* Drive VSSR, which the replica's drain follows
alter igate acmag = 0
alter vvssr acmag = 1
ac dec 20 1k 100meg
let stage1 = v(stage1) - v(vdd)
let gate = v(gate) - v(vss)
wrdata amplifier_vssr.dat stage1 gate

* Read the offset at the extreme codes, and the code back from the pins
alterparam code = -16
reset
op
let trim_code = (-16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)
let offset_v = v(fb) - v(vref)
print trim_code offset_v > amplifier_low_code.txt
alterparam code = 15
reset
op
let trim_code = (-16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)
let offset_v = v(fb) - v(vref)
print trim_code offset_v > amplifier_high_code.txt
.endc
.end
