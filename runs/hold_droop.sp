vx droop while held at the top of its range, vin 0 and 0.0754395 v, msb trial 512
.options num_threads=1
.param vinput=0

vvdd vdd 0 {vdd}
vvin vin_src 0 {vinput}
rvin vin_src vin 1k
vmsb msb 0 0.75
vlsb lsb 0 0
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k

* sample falls at 100 ns and cnv puts tap 16 on pm for the rest of the run
vclk clk 0 0
vsmp sample_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xdrv sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
vtrk track_src 0 pwl(0 0 20n 0 21n {vdd} 100n {vdd} 101n 0)
xtrk track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xcg clk sample track lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b 0 vdd 0 imasar_clockgen
xsw vin msb lsb 0 vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
cwvx vx 0 20f
cwvxr vxr 0 20f
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
xlat pp pn lclk comp vdd 0 imasar_latch

.control
let lsb_at_vx = 1.5 / 1024 * 32 / 33 * 0.9
foreach level 0 0.0754395
  alterparam vinput = $level
  reset
  tran 1n 2.7u
  let hold = v(vxr) - v(vx)
  meas tran early find hold at=200n
  meas tran late find hold at=2.7u
  meas tran vx_top find v(vx) at=2.7u
  let droop_lsb = (late - early) / lsb_at_vx
  print vx_top droop_lsb
end
.endc
.end
