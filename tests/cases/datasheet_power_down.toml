# the synthetic run's rows with the start-up, short-circuit and power-down rows

include = ["tests/cases/datasheet_limits.toml", "tests/cases/datasheet_ocarail.toml"]

[[spec]]
name = "startup"
figure = "buffer.startup_us"
max = 10
unit = "us"
about = "Time from the supply at 90 % to out within 1 mV"

[[spec]]
name = "short_circuit"
figure = "short.current_ma"
max = 20
unit = "mA"
about = "Steady current through out shorted to either rail"

[[spec]]
name = "pd_current"
figure = "power_down.current_ua"
max = 1
unit = "uA"
about = "Supply current in power-down"

[[spec]]
name = "pd_dvdd_absent"
figure = "power_down.absent_ua"
max = 1
unit = "uA"
about = "Supply current with dvdd absent"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 1
unit = "us"
about = "Wake-up time to within 1 mV"

[[spec]]
name = "pd_entry"
figure = "entry.excursion_mv"
max = 5
unit = "mV"
about = "Excursion of out on entry"

[[spec]]
name = "pd_entry_devices"
figure = "entry.device_ua"
max = 1
unit = "uA"
about = "Output device current after entry"

[[spec]]
name = "pd_leakage"
figure = "power_down.leakage_na"
max = 10
unit = "nA"
corners = ["tt"]
reason = "typical only"
about = "Leakage into out in power-down"

[[spec]]
name = "pd_leakage_corners"
figure = "power_down.leakage_na"
stretch = true
unit = "nA"
about = "Leakage into out in power-down, every corner"

[[spec]]
name = "pd_pin_driven"
figure = "pin.peak_ua"
max = 100
unit = "uA"
corners = ["tt", "slow_hot"]
reason = "typical and one extreme"
about = "Output device current with out driven by another source"
