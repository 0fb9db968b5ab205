# Hand-written sign-off configuration of the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[bench]]
name = "tdec"
deck = "benches/tdec.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "energy"
deck = "benches/energy.sp"

[[bench]]
name = "linearity"
command = "build/venv/bin/python -m cadris.cli linearity"

[[bench]]
name = "kickback"
deck = "benches/kickback.sp"

[[bench]]
name = "dacsettle"
command = "build/venv/bin/python -m cadris.core.dacsettle"

[[spec]]
name = "dacsettle"
figure = "dacsettle.settle_margin_lsb"
min = 0
unit = "LSB"
about = "least settling margin of the top plates"

[[spec]]
name = "dnl_mismatch"
figure = "linearity.dnl_lsb"
samples = 4
corners = ["tt"]
max = 0.5
unit = "LSB"
about = "largest |DNL| with capacitor mismatch, every sample"
