# Output capacitor rows of the datasheet test case
[[spec]]
name = "capacitor_error"
figure = "capacitance.cap_error_pct"
min = -5
max = 5
unit = "%"
about = "extracted against schematic"
