* Ground regulator

.include bias_reference.spice
.include error_amplifier.spice
.include pass_device.spice
.include output_capacitor.spice

.subckt ground_regulator VDD VSS VSSR SENSE VREF MODE EN
xbias VDD VSS EN MODE ibn ibc ibp en_buf en_bar mode_buf mode_bar bias_reference
xamp VDD VSS VREF SENSE gate gate VSSR ibn ibc ibp en_buf en_bar mode_bar error_amplifier
xpass VSSR gate VSS pass_device
xcout VSSR VDD output_capacitor
.ends ground_regulator
