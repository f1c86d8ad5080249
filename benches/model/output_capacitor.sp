* Output capacitor admittance, for the model's parameters

.include ../../circuit/output_capacitor.spice

* VDD plate held, VSSR plate driven
vdd vdd 0 0
vc vssr 0 0 ac 1
xdut vssr vdd output_capacitor

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let plate = -i(vc)
wrdata output_capacitor.dat plate
.endc
.end
