include = "tests/cases/crossings/crossings.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "tran"
deck = "benches/tran.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[corner]]
name = "tt_lo"
process = "tt"
vdd = 3.3
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "tt_hi"
process = "tt"
vdd = 3.3
temp = 27
res = "high"
cap = "high"
