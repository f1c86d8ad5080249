# Locked rows of the datasheet test case, read before the regulator's own
[[spec]]
name = "psr_1mhz_fast"
figure = "psr.psr_1meg_db"
max = -26
unit = "dB"
about = "fast mode, 10 mA load"

[[spec]]
name = "psr_1mhz_fast_stretch"
figure = "psr.psr_1meg_db"
max = -35
unit = "dB"
about = "fast mode, 10 mA load"
stretch = true

[[spec]]
name = "regulation"
figure = "regulation.vout_v"
min = 0.935
max = 0.965
unit = "V"
about = "VDD - VSSR, both modes, 0.5 and 10 mA load"

[[spec]]
name = "trim_logic_bench"
figure = "trim_logic.failures"
max = 0
unit = "count"
about = "trim logic bench mismatches"
