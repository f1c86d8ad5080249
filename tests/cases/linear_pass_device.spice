* Linear stand-in for the pass device, for the model fit's tests
* gm 150 mS, ro 80 ohm (gds 12.5 mS), Cgs 1.3 pF, Cgd 0.77 pF, Cds 0.6 pF
.subckt pass_device VSSR GATE VSS
gm VSSR VSS GATE VSS 0.15
ro VSSR VSS 80
cgs GATE VSS 1.3p
cgd GATE VSSR 0.77p
cds VSSR VSS 0.6p
.ends pass_device
