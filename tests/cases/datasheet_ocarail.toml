include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "gain_span"
figure = "loop.gain_span_db"
min = 72
unit = "dB"
about = "Open-loop gain over the gain span"
