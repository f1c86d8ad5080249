* Ground regulator model PSR from VSS

.include model_card.sp
.param mode=1 iload=10m code=0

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

* Model and load
ndut vdd vss vssr vssr vref mode en trim4 trim3 trim2 trim1 trim0 ground_regulator_fit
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
