imasar model block run: comparator offset with the reset injection, from a staircase on the msb tap
.options num_threads=1
.param lsb={vrefh/1024}
.param v0={vrefh/2}
.param base={-16*vrefh/1024}
.param step={2*vrefh/1024}

vvdd vdd 0 {vdd}
vvin vin_src 0 {v0}
rvin vin_src vin 1k
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
vlsb lsb 0 0

* phases from the clock generator, which sees one clk edge, at 250 ns: sample falls when clk_sar
* follows it, as it leaves the sar's flip-flop, so rst falls at this corner's own delay. track closes
* the boosted switches from 100 ns. the latch has a clock of its own, so the delay cells switch once
vclk clk 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
* the latch's clock through the clock gate, as in the core
xlclk clk vdd 0 0 vdd vdd lclk sky130_fd_sc_hd__dlclkp_1
vedge edge 0 pwl(0 0 250n 0 251n {vdd})
vtrack_on track_on 0 pwl(0 0 100n 0 101n {vdd})
xsample clk_sar 0 0 vdd vdd sample sky130_fd_sc_hd__inv_1
xtrack_b sample track_on 0 0 vdd vdd track_b sky130_fd_sc_hd__nand2_1
xtrack track_b 0 0 vdd vdd track sky130_fd_sc_hd__inv_1
xcg edge sample track edge_lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b 0 vdd 0 imasar_clockgen
csar clk_sar 0 50f

* msb tap: level n is decided at 0.5 us + n * 250 ns and changes 16 ns after that clk edge
vmsb msb 0 pwl(0 {v0+base}
+ 0.516u {v0+base} 0.517u {v0+base+1*step} 0.766u {v0+base+1*step} 0.767u {v0+base+2*step}
+ 1.016u {v0+base+2*step} 1.017u {v0+base+3*step} 1.266u {v0+base+3*step} 1.267u {v0+base+4*step}
+ 1.516u {v0+base+4*step} 1.517u {v0+base+5*step} 1.766u {v0+base+5*step} 1.767u {v0+base+6*step}
+ 2.016u {v0+base+6*step} 2.017u {v0+base+7*step} 2.266u {v0+base+7*step} 2.267u {v0+base+8*step}
+ 2.516u {v0+base+8*step} 2.517u {v0+base+9*step} 2.766u {v0+base+9*step} 2.767u {v0+base+10*step}
+ 3.016u {v0+base+10*step} 3.017u {v0+base+11*step} 3.266u {v0+base+11*step} 3.267u {v0+base+12*step}
+ 3.516u {v0+base+12*step} 3.517u {v0+base+13*step} 3.766u {v0+base+13*step} 3.767u {v0+base+14*step}
+ 4.016u {v0+base+14*step} 4.017u {v0+base+15*step})

* sampling network and comparator as in the core
xsw vin msb lsb 0 vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
xlat pp pn lclk comp vdd 0 imasar_latch

.control
set num_threads=1
save comp msb
tran 2n 4.4u
set wr_vecnames
set numdgt=12
wrdata model_offset.txt v(comp) v(msb)
.endc
.end
