# Case configuration of make acceptance: four corners, the rows whose sign-off
# values give the worst points, and the offset bench's rows for the note.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125

[[corner]]
name = "ss_lo"
process = "ss"
vdd = 3.6
temp = -40

[[corner]]
name = "fs_lo"
process = "fs"
vdd = 3.6
temp = -40

[[spec]]
name = "supply_current"
figure = "ac.idd_ua"
max = 250
unit = "uA"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "tune_low"
figure = "ac.fc_min_mhz"
max = 10
unit = "MHz"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "window_cm"
figure = "ac.window_cm_err_mv"
max = 50
unit = "mV"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 30
unit = "dB"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "excess_phase"
figure = "ac.excess_phase_deg"
max = 5
unit = "deg"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "thd"
figure = "tran.thd_db"
max = -40
unit = "dB"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 40
statistic = "3sigma"
corners = ["tt", "ss"]

[[spec]]
name = "cm_settle"
figure = "tran.cm_settle_ns"
max = 300
unit = "ns"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "psrr"
figure = "offset.psrr_db"
min = 40
unit = "dB"
stretch = true
samples = 40
corners = ["tt", "ss"]
