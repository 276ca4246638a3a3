include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "nl"
deck = "benches/nl.sp"
