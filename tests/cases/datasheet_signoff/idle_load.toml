# Idle load rows of the datasheet test case
[[spec]]
name = "idle_load_lu_b"
figure = "rules.lu_b_distance_um"
max = 20
unit = "um"
about = "LU.b distance"
