# Regulator rows of the datasheet test case
include = "tests/cases/datasheet_signoff/regulator.limits.toml"

[[spec]]
name = "ground_current"
figure = "iq.iq_ua"
unit = "uA"
about = "VDD pin current at 10 mA load, reported"
stretch = true

[[spec]]
name = "model_psr_1mhz"
figure = "model.psr_1meg_db"
max = -26
unit = "dB"
about = "model, fast mode, 1 MHz"

[[spec]]
name = "area_pass_device"
figure = "pass_device.area_um2"
unit = "um2"
about = "bounding box of the pass device, reported"
stretch = true
