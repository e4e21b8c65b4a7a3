[[spec]]
name = "dnl"
about = "DNL, worst magnitude"
figure = "linearity.dnl_max_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "sndr"
about = "SNDR near Nyquist"
figure = "model.sndr_db"
min = 23
unit = "dB"

[[spec]]
name = "offset_t01"
about = "offset sigma of transition 1"
figure = "linearity.t01_mv"
statistic = "sigma"
samples = 10
max = 6
unit = "mV"

[[spec]]
name = "inl_tight"
about = "INL within 0.3 LSB"
figure = "linearity.inl_max_lsb"
max = 0.3
unit = "LSB"
stretch = true
