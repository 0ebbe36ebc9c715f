reset injection on vx against vxr, with the input driven through 1 kohm and through 1 ohm
.options num_threads=1
.param rsrc=1k

vvdd vdd 0 {vdd}
vvin vin_src 0 0.656982
rvin vin_src vin {rsrc}
vmsb msb 0 0.656982
vlsb lsb 0 0
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k

* the switches track from 20 ns and sample falls at 100 ns: boost opens, then smp, then cnv returns pm
* to the same voltage
vclk clk 0 0
vsmp sample_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xdrv sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vtrk track_src 0 pwl(0 0 20n 0 21n {vdd} 100n {vdd} 101n 0)
xtrk track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xcg clk sample track lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b 0 vdd 0 imasar_clockgen
xsw vin msb lsb 0 vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
* the core's loads
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f

.control
tran 0.1n 400n
let offset = v(vxr) - v(vx)
meas tran offset_1k find offset at=390n
let offset_1k_mv = offset_1k * 1e3
print offset_1k_mv
alterparam rsrc=1
reset
tran 0.1n 400n
let offset = v(vxr) - v(vx)
meas tran offset_1ohm find offset at=390n
let offset_1ohm_mv = offset_1ohm * 1e3
print offset_1ohm_mv
.endc
.end
