* Ground regulator

.include bias_reference.spice
.include error_amplifier.spice
.include pass_device.spice
.include output_capacitor.spice
.include idle_load.spice

.subckt ground_regulator VDD VSS VSSR SENSE VREF MODE EN
xbias VDD VSS EN MODE ibn ibc ibp ith ikick en_buf en_bar mode_buf mode_bar bias_reference
xamp VDD VSS VREF SENSE gate gate cascode light VSSR ibn ibc ibp iclamp kick en_buf en_bar mode_bar error_amplifier
xpass VSSR gate VSS pass_device
xcout VSSR VDD output_capacitor
xidle VDD VSS VSSR gate cascode ith ikick iclamp kick light en_buf idle_load
.ends ground_regulator
