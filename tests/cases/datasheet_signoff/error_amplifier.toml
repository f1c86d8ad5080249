# Error amplifier rows of the datasheet test case
[[spec]]
name = "amplifier_stage1_ripple"
figure = "ripple.stage1_ripple_1meg_db"
max = -27
unit = "dB"
about = "stage 1 ripple at 1 MHz"

[[spec]]
name = "amplifier_lu_b"
figure = "rules.lu_b_distance_um"
max = 20
unit = "um"
about = "LU.b distance"
