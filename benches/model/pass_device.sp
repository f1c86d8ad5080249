* Pass device admittances at the operating point, for the model's parameters

.include ../../circuit/pass_device.spice
.param vgs_op=0.49 vds_op=0.25

* Gate and drain held at the amplifier's operating point
vss vss 0 0
vgs gate vss {vgs_op} ac 0
vds vssr vss {vds_op} ac 0
xdut vssr gate vss pass_device

.control
set wr_singlescale
set wr_vecnames
op
let drain_a = -i(vds)
print drain_a > pass_device_op.txt

* Drive the gate
alter vgs acmag = 1
ac dec 20 1k 100meg
let drain = -i(vds)
let gate = -i(vgs)
wrdata pass_device_gate.dat drain gate

* Drive the drain
alter vgs acmag = 0
alter vds acmag = 1
ac dec 20 1k 100meg
let drain = -i(vds)
let gate = -i(vgs)
wrdata pass_device_drain.dat drain gate
.endc
.end
