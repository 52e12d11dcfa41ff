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
res = "high"
cap = "high"

[[corner]]
name = "ss_lo"
process = "ss"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hi"
process = "ff"
vdd = 3.6
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "sf_lo"
process = "sf"
vdd = 3.0
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_hi"
process = "sf"
vdd = 3.0
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_lo"
process = "fs"
vdd = 3.0
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "fs_hi"
process = "fs"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

# A corner with mixed passives stands for neither extreme.
[[corner]]
name = "tt_mixed"
process = "tt"
vdd = 3.3
temp = 27
res = "low"
cap = "high"

[[spec]]
name = "current"
figure = "ac.idd_ua"
max = 220
unit = "uA"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "gain"
figure = "ac.dc_gain_db"
min = 35
unit = "dB"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "thd"
figure = "tran.thd_db"
max = -45
unit = "dB"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "merit"
figure = "ac.gac_pdiss"
unit = "S/W"
stretch = true
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 4
statistic = "3sigma"
