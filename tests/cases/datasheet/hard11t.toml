# a small configuration in the form of signoff/hard11t.toml, for tests/test_datasheet.py
include = "signoff/hard11t.limits.toml"

[[cell]]
name = "hard11t"
layout = "build/hard11t.gds"
schematic = "signoff/hard11t.spice"
ports = "BL WL WLB RF RFB WCT VDD VSS"

[[bench]]
name = "write"
deck = "benches/write.sp"

[[bench]]
name = "read"
deck = "benches/read.sp"

[[spec]]
name = "halfselect_errors"
cell = "hard11t"
figure = "write.halfselect_errors"
max = 0
about = "half-selected cells on a held bitline whose data changed during a write"
