Linear two-pole loop for the Tian probe check
* Stage one inverts with a pole at 1 kHz and a gain of 100
g1 n1 0 pass_gate 0 1m
r1 n1 0 100k
c1 n1 0 1.5915494n

* Stage two drives gate with a gain of 10 into r2 parallel to rs
g2 0 gate n1 0 10m
r2 gate 0 2k
c2 gate 0 50p

* Load on the far side of the probe
rs pass_gate 0 2k
cs pass_gate 0 30p

* Loop probe
vprobe gate pass_gate dc 0 ac 1
iinj 0 gate dc 0 ac 0

* Copy of the output capacitor
vcap cref 0 dc 0 ac 1
ccopy cref 0 100p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 10g
let vx = v(gate)
let ip = i(vprobe)
let icap = i(vcap)
wrdata loop_v.dat vx ip icap
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 1 10g
let vx = v(gate)
let ip = i(vprobe)
wrdata loop_i.dat vx ip
.endc
.end
