# Hand-written specification of the datasheet tests: two corners, locked and stretch rows
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
samples = 4
statistic = "sigma"
max = 4
unit = "mV"
about = "input offset, sigma of the samples"

[[spec]]
name = "offset_mean"
figure = "offset.vos_mv"
samples = 4
statistic = "mean"
min = -2
max = 2
unit = "mV"
about = "mean input offset of the same samples"

[[spec]]
name = "cm_shift"
figure = "offset.cm_shift_mv"
samples = 4
max = 1
unit = "mV"
about = "offset shift across the window, every sample"

[[spec]]
name = "noise"
figure = "noise.vn_mv"
max = 0.6
unit = "mV"
about = "input-referred noise, rms"

[[spec]]
name = "decision_time"
figure = "tdec.tdec_ns"
max = 4
unit = "ns"
about = "decision time at 1 mV"

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"
about = "largest |DNL|"

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 1
unit = "LSB"
about = "largest |INL|, endpoint fit"

[[spec]]
name = "dnl_carry"
figure = "carry.dnl_lsb"
max = 0.5
unit = "LSB"
corners = ["tt"]
about = "largest |DNL| at the major-carry codes, transistor level"

[[spec]]
name = "energy"
figure = "energy.e_fj"
max = 150
unit = "fJ"
stretch = true
about = "energy per decision"

[[spec]]
name = "kickback"
figure = "kickback.kick_mv"
max = 0.5
unit = "mV"
stretch = true
about = "peak differential kickback"

[[spec]]
name = "area"
figure = "sar_core.area_um2"
max = 20000
unit = "um2"
stretch = true
about = "area of the block"

[[spec]]
name = "sndr"
figure = "linearity.sndr_db"
min = 60
unit = "dB"
stretch = true
about = "SNDR of the behavioural loop"
