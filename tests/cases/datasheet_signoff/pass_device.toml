# Pass device rows of the datasheet test case
[[spec]]
name = "pass_gain"
figure = "pass_gain.gm_ro"
min = 8.2
about = "gm x ro at 10 mA"
