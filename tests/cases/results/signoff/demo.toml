include = "signoff/demo.limits.toml"

[[cell]]
name = "amp"
layout = "build/layout/amp.gds"

[[cell]]
name = "ref"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"
