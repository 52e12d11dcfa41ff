include = "tests/cases/mc/mc.limits.toml"

[[bench]]
name = "offset"
deck = "offset.sp"
may_fail = ["fcut_mid"]

[[bench]]
name = "tran"
deck = "tran.sp"
post = "python3 post.py"
