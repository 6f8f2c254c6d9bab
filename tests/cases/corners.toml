[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_hot"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 35
unit = "dB"

[[spec]]
name = "settle"
figure = "settle.settle_ns"
max = 25
unit = "ns"

[[spec]]
name = "coef"
figure = "coefficients.a1"
min = 0.24
max = 0.26

[[spec]]
name = "coef_past"
figure = "coefficients.b2"
min = 0.24
max = 0.26

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 20
statistic = "3sigma"

[[spec]]
name = "unmeasured"
figure = "missing.figure"
max = 1
