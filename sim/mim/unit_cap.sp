* Capacitance of one 7.4 um and one 9 um cap_mim_m3_1 unit, tt, from the combined library
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

V74 top74 0 dc 0 ac 1
X74 top74 0 sky130_fd_pr__cap_mim_m3_1 W=7.4 L=7.4
V90 top90 0 dc 0 ac 1
X90 top90 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9

.ac lin 1 1meg 1meg
.control
run
let unit_7u4_ff = -imag(i(V74)) / (2 * pi * 1e6) * 1e15
let unit_9u_ff = -imag(i(V90)) / (2 * pi * 1e6) * 1e15
print unit_7u4_ff
print unit_9u_ff
.endc
.end
