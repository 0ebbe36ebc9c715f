bootstrapped switches held idle for 1 ms: the boost capacitors' voltage at the start and at the end
.options num_threads=1 klu method=gear
.param vinput=0

vvdd vdd 0 {vdd}
vvin vin_src 0 {vinput}
rvin vin_src vin 1k
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
vmsb msb 0 {vrefh/2}
vlsb lsb 0 0

* idle as the sar holds it: sample high, track low
vsample sample_src 0 {vdd}
xsample sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vtrack track_src 0 0
xtrack track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

vclk clk 0 0
xcg clk sample track lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b 0 vdd 0 imasar_clockgen
xsw vin msb lsb 0 vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f

.control
set num_threads=1
tran 1u 1m
let bin_cap = v(xsw.xbin.top) - v(xsw.bin)
let brst_cap = v(xsw.xbrst.top) - v(xsw.brst)
meas tran bin_cap_start_v find bin_cap at=0
meas tran bin_cap_end_v find bin_cap at=1m
meas tran brst_cap_start_v find brst_cap at=0
meas tran brst_cap_end_v find brst_cap at=1m
meas tran bin_cap_min_v min bin_cap
meas tran brst_cap_min_v min brst_cap
meas tran bin_top_end_v find v(xsw.xbin.top) at=1m
meas tran bin_bottom_end_v find v(xsw.bin) at=1m
meas tran brst_top_end_v find v(xsw.xbrst.top) at=1m
meas tran brst_bottom_end_v find v(xsw.brst) at=1m
meas tran gin_end_v find v(xsw.gin) at=1m
meas tran rst_end_v find v(rst) at=1m
meas tran smp_end_v find v(smp) at=1m
meas tran boost_end_v find v(boost) at=1m
meas tran cnv_end_v find v(cnv) at=1m
.endc
.end
