imasar model block run: lag of the msb plate behind a rising input while sampling
.options num_threads=1

vvdd vdd 0 {vdd}
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k

* 1 v/us, about twice the steepest slope of a full-scale sine at 125 khz
vvin vin_src 0 pwl(0 0 100n 0 1.6u {vrefh})
rvin vin_src vin 1k
vmsb msb 0 {vrefh/2}
xsw vin msb 0 0 vcom pm pl vx vxr vdd 0 vdd 0 0 vdd vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f

.control
set num_threads=1
save vin_src pm
tran 1n 1.6u
set wr_vecnames
set numdgt=12
wrdata model_delay.txt v(vin_src) v(pm)
.endc
.end
