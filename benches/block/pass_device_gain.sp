* Pass device gain at 10 mA with 0.2 V across it

.include ../../circuit/pass_device.spice

* VSSR held 0.2 V above VSS, as when regulated at the lowest supply
vss vss 0 0
vds vssr vss 0.2
vgs gate vss 0.5
xdut vssr gate vss pass_device

* Sweep the gate at the drain voltage and 10 mV either side of it
.control
set wr_singlescale
set wr_vecnames
dc vgs 0.3 1.0 1m
let idrain = -i(vds)
let vdrain = v(vssr)
wrdata pass_gain_mid.dat idrain vdrain
alter vds dc = 0.19
dc vgs 0.3 1.0 1m
let idrain = -i(vds)
let vdrain = v(vssr)
wrdata pass_gain_low.dat idrain vdrain
alter vds dc = 0.21
dc vgs 0.3 1.0 1m
let idrain = -i(vds)
let vdrain = v(vssr)
wrdata pass_gain_high.dat idrain vdrain
.endc
.end
