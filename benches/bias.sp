* Bias reference start-up

.include ../circuit/bias_reference.spice
.param mode=1 ramp=2u

* supply ramp from power-off, EN follows it, then EN low for 10 us
vdd vdd 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {61u+ramp} {vdd})
vss vss 0 0
vpin vdd vdd_pin 0
ven en_source vss pwl(0 0 1u 0 {1u+ramp} {vdd} {21u+ramp} {vdd} {21.001u+ramp} 0 {31u+ramp} 0 {31.001u+ramp} {vdd} {61u+ramp} {vdd})
ren en_source en 1k
vmode mode_source vss pwl(0 0 1u 0 {1u+ramp} {mode*vdd} {61u+ramp} {mode*vdd})
rmode mode_source mode 1k

* bias reference
xbias vdd_pin vss en mode ibn ibc ibp ith ikick en_buf en_bar mode_buf mode_bar bias_reference

* IBN load: sink diode and the gates of both folding sinks
vibn ibn ibn_load 0
xload_ibn ibn_load ibn_load vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=3.76u ps=7.36u
xload_ibn_gates vss ibn_load vss vss sg13_lv_nmos w=60u l=1u ng=60 ad=11.6p as=11.6p pd=87.6u ps=87.6u

* IBC load: cascode bias diode and the gates of both cascodes
vibc ibc ibc_load 0
xload_ibc ibc_load ibc_load vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_ibc_gates vss ibc_load vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=6.8p pd=21.52u ps=42.72u

* IBP load: tail diode and the gate of the tail
vibp ibp_load ibp 0
xload_ibp ibp_load ibp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload_ibp_gates vdd ibp_load vdd vdd sg13_lv_pmos w=80u l=1u ng=20 ad=16p as=16p pd=90u ps=90u

* logic loads: enable clamps and the Rz switch
xload_en_buf vdd en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_en_bar vss en_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_mode_bar vdd mode_bar vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* Tighten ngspice's truncation-error tolerance from 7 to 1, so that the steps
* follow each response closely and grow to the tran step of 50 ns only where
* the circuit has settled
.options trtol=1

.tran 50n {61u+ramp}

.control
set wr_singlescale
set wr_vecnames
run
let ibn = i(vibn)
let ibc = i(vibc)
let ibp = i(vibp)
let vdd = v(vdd)
let en = v(en)
let idd = i(vpin)
wrdata bias.dat ibn ibc ibp vdd en idd
.endc
.end
