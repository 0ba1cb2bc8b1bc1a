[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz_g3"
min = 250
unit = "MHz"

[[spec]]
name = "low_corner_g0"
figure = "ac.f_low_khz_g0"
max = 150
unit = "kHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -20
max = 20
unit = "mV"
samples = 2
