bootstrapped switches: terminal voltages and gate droop over three conversions at one input
.options num_threads=1 klu method=gear
.param vinput=0 input_at_vdd=0

vvdd vdd 0 {vdd}
* input_at_vdd=1 puts the input on the corner's own supply, which --at cannot name
vvin vin_src 0 {input_at_vdd ? vdd : vinput}
rvin vin_src vin 1k
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
vmsb msb 0 {vrefh/2}
vlsb lsb 0 0

* back-to-back conversions: sampling for 1.25 us of every 4 us, as from clk_sar edges 0 to 5
vsample sample_src 0 pulse(0 {vdd} 0.2u 1n 1n 1.249u 4u)
xsample sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xtrack sample_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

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
tran 1n 12.2u
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata stress.txt v(vdd) v(vin) v(vcom) v(pm) v(vx) v(vxr) v(smp) v(smp_b) v(boost) v(boost_b)
+ v(xsw.gin) v(xsw.bin) v(xsw.xbin.top) v(xsw.xbin.lift) v(xsw.xbin.middle) v(xsw.xbin.late_b) v(xsw.xbin.late)
+ v(xsw.grst) v(xsw.brst) v(xsw.xbrst.top) v(xsw.xbrst.lift) v(xsw.xbrst.middle) v(xsw.xbrst.late_b) v(xsw.xbrst.late)
.endc
.end
