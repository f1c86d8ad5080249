* Trim control load steps

.include $ROOT/build/logic/trim_control.spice
.param vdd=1.2

* serial timing: 50 MHz SCK, loads at 1, 11 and 21 us
.param period=20n edge=1n reset=0.2u start=1u gap=10u
.param load0={start} load1={start+gap} load2={start+2*gap}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* XDUT

* stand-in for the macro's trim inputs
ctrim4 trim4 vss 20f
ctrim3 trim3 vss 20f
ctrim2 trim2 vss 20f
ctrim1 trim1 vss 20f
ctrim0 trim0 vss 20f

* reset, released at 0.2 us
vrst rst_n_source vss pwl(0 0 {reset} 0 {reset+edge} {vdd})

* six SCK edges per load: five shift, the sixth loads
vsck0 sck_load0 vss pulse(0 {vdd} {load0} {edge} {edge} {period/2-edge} {period} 6)
vsck1 sck_load1 sck_load0 pulse(0 {vdd} {load1} {edge} {edge} {period/2-edge} {period} 6)
vsck2 sck_source sck_load1 pulse(0 {vdd} {load2} {edge} {edge} {period/2-edge} {period} 6)

* codes +1 (00001), 0 (00000) and -1 (11111), MSB first, changing on SCK's falling edges
vsdi0 sdi_load0 vss pulse(0 {vdd} {load0+3.5*period} {edge} {edge} {period-edge} 1 1)
vsdi2 sdi_source sdi_load0 pulse(0 {vdd} {load2-0.5*period} {edge} {edge} {5*period-edge} 1 1)

* LD high across the sixth SCK edge of each load
vld ld_source vss pulse(0 {vdd} {load0+4.5*period} {edge} {edge} {period-edge} {gap} 3)

* Drive the pins through 1 kohm, as the benches drive the analog pins, so that
* a load on a pin would show in its edges. The bridges themselves draw nothing.
rrst rst_n_source rst_n 1k
rsck sck_source sck 1k
rsdi sdi_source sdi 1k
rld ld_source ld 1k

* pins into the logic
apins [rst_n sck sdi ld] [rst_n_d sck_d sdi_d ld_d] pin_input
.model pin_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* trim control: inputs, then outputs, in rtl/trim_control.sv's order, TRIM MSB first
alogic [rst_n_d sck_d sdi_d ld_d] [sdo_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_logic

* Give X a level between the rails, so that an unknown output can't pass for a code
aoutputs [sdo_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [sdo_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* outputs through 1 kohm
rsdo sdo_drive sdo 1k
csdo sdo vss 20f
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

.save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sck)

.control
set wr_singlescale
set wr_vecnames

* Run the transient from here and give the deck no .tran card: with .tran and
* run, ngspice set Icarus up twice, and some of those runs hung
tran 1n 31u
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
wrdata trim_step.dat trim4 trim3 trim2 trim1 trim0

* Time each load at its sixth SCK edge. SCK's high level stands for VDD,
* which .control can't read as a parameter.
let half = vecmax(v(sck))/2
meas tran load_up when v(sck)=$&half rise=6
meas tran load_down when v(sck)=$&half rise=12
meas tran load_negative when v(sck)=$&half rise=18
let load_up_us = load_up*1e6
let load_down_us = load_down*1e6
let load_negative_us = load_negative*1e6
print load_up_us load_down_us load_negative_us
.endc
.end
