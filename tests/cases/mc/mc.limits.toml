kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_lo"
process = "ss"
vdd = 3.6
temp = -40

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 4
statistic = "3sigma"

[[spec]]
name = "psrr"
figure = "offset.psrr_db"
min = 40
unit = "dB"
stretch = true
corners = ["ss_lo"]

[[spec]]
name = "cm_error"
figure = "offset.cm_err_mv"
max = 50
unit = "mV"

[[spec]]
name = "gain"
figure = "offset.filter_dc_gain"

[[spec]]
name = "thd"
figure = "tran.thd_db"
max = -40
unit = "dB"
