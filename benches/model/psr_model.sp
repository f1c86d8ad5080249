* Ground regulator model PSR from VSS

.include model_card.sp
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

* Model and load
ndut vdd vss vssr vssr vref mode en ground_regulator_fit
iload vdd vssr {iload}

.control
set wr_singlescale
set wr_vecnames
op
let output_v = v(vdd) - v(vssr)
print output_v > psr_model_op.txt
ac dec 20 1 10meg
let out = v(vdd) - v(vssr)
wrdata psr_model.dat out
.endc
.end
