* Error amplifier stage 1 ripple from VSS

.include ../../circuit/bias_reference.spice
.include ../../circuit/pass_device.spice
.include ../../circuit/output_capacitor.spice
.include ../../circuit/trim_dac.spice
.param mode=1 iload=10m

* Supplies, VSS carries the ripple
vdd vdd 0 {vdd}
vss vss 0 0 ac 1

* Reference and pins through their source resistance
vref vdd vref_source 0.95
rref vref_source vref 1k
vmode mode_source vss {mode*vdd}
rmode mode_source mode 1k
ven en_source vss {vdd}
ren en_source en 1k

* Trim code 0 through its source resistance
vtrim trim_source vss 0
rtrim4 trim_source trim4 1k
rtrim3 trim_source trim3 1k
rtrim2 trim_source trim2 1k
rtrim1 trim_source trim1 1k
rtrim0 trim_source trim0 1k

* Amplifier between its bias reference and the pass device
xbias vdd vss en mode ibn ibc ibp ith ikick en_buf en_bar mode_buf mode_bar bias_reference
xdut vdd vss vref fb gate gate cascode vdd vssr ibn ibc ibp vdd vss en_buf en_bar mode_bar stage1 mirror error_amplifier
xtrim vdd vss ibp ibc vref stage1 mirror trim4 trim3 trim2 trim1 trim0 mode_bar trim_dac
xpass vssr gate vss pass_device
xcout vssr vdd output_capacitor
* Load with a resistor, not a current sink
* With an ideal sink, the replica cancels VSSR's own conductance and the
* operating point of the extracted amplifier does not converge in eco mode at
* the slow, cold corners, and the 1 Hz filter on FB strands ngspice's transient
* fallback in a latched state. The load type does not enter stage 1's ripple.
rload vdd vssr {0.95/iload}

* Close the loop at DC only
* The 1 Hz low-pass holds FB to VDD at every analysed frequency, so FB carries no
* ripple and the amplifier keeps the operating point of the closed loop.
rfilter vssr fb 1meg
cfilter fb vdd 160n
.nodeset v(vssr)={vdd-0.95} v(fb)={vdd-0.95}

.control
set wr_singlescale
set wr_vecnames
op
let output_v = v(vdd) - v(vssr)
let stage1_drop_v = v(vdd) - v(stage1)
print output_v stage1_drop_v > ripple_op.txt
ac dec 20 1k 10meg
let stage1 = v(stage1) - v(vdd)
wrdata ripple.dat stage1
.endc
.end
