imasar one conversion, the sar logic co-simulated in icarus
.include $ROOT/spice/imasar_core.spice
.options num_threads=1 klu method=gear
* gear, because trapezoidal integration rings on the cells' nodes, which carry almost no
* capacitance, and there let flip-flops miss clk_sar edges
.param vin=0.7492676 range=0 fraction=-1 wake=0
* range 1 takes its input as a fraction of vdd. wake, when above 0, holds pd high from the start until
* that time, and the run grows by the time that pd holds the logic and the synchroniser's two clocks
.param stop={4.22u + (wake > 0 ? wake - 250n + 500n : 0)}
.csparam stop={stop}

* bench sources and their impedances
vvdd vdd 0 {vdd}
vvrefh vrefh_src 0 {vrefh}
rvrefh vrefh_src vrefh 1
vvrefl vrefl_src 0 0
rvrefl vrefl_src vrefl 1
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
vvin vin_src 0 {fraction < 0 ? vin : fraction*vdd}
rvin vin_src vin 1k

* 4 mhz clock, reset low for 250 ns, start high
* sample falls at the fifth clock edge after reset, 1.375 us after the start of the run
vclk clk_src 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 {vdd} 1 {vdd})
rstart start_src start 50
vrange range_src 0 {range*vdd}
rrange range_src range 50
vpd pd_src 0 pwl(0 {wake > 0 ? vdd : 0} {max(wake, 1n)} {wake > 0 ? vdd : 0} {max(wake, 1n) + 1n} 0)
rpd pd_src pd 50

xdut vin vrefh vrefl vcom clk clk_sar comp sample track code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range pd vdd 0 imasar_core

* sar logic
* build/cosim/imasar_sar.vvp is rtl/imasar_sar.sv in its power-on wrapper, compiled by make sar
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/imasar_sar.vvp"] delay=0.2n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n input_load=1f
ainputs [clk_sar rst_n pd start range comp] [clk_sar_d rst_n_d pd_d start_d range_d comp_d] to_logic
alogic [clk_sar_d rst_n_d pd_d start_d range_d comp_d] [sample_d track_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d] sar_logic
aoutputs [sample_d track_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d done_d] [sample_drive track_drive code9_drive code8_drive code7_drive code6_drive code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done] from_logic

* the outputs that drive the core leave _1 flip-flops in the gate netlist. data and done go to the
* bench alone, so their bridges drive its loads directly
xbuf_sample sample_drive 0 0 vdd vdd sample sky130_fd_sc_hd__buf_1
xbuf_track track_drive 0 0 vdd vdd track sky130_fd_sc_hd__buf_1
xbuf_code9 code9_drive 0 0 vdd vdd code9 sky130_fd_sc_hd__buf_1
xbuf_code8 code8_drive 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_1
xbuf_code7 code7_drive 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xbuf_code6 code6_drive 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xbuf_code5 code5_drive 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xbuf_code4 code4_drive 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbuf_code3 code3_drive 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbuf_code2 code2_drive 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbuf_code1 code1_drive 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf_code0 code0_drive 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

* estimated pin loads of the gate netlist, sums of the liberty input capacitances at tt
* clk_sar: 33 clock pins, rst_n: 13 pins, pd: 4, start: 4, range: 2, comp: 10 gate inputs
cpin_clk_sar clk_sar 0 59.0f
cpin_rst_n rst_n 0 40.5f
cpin_pd pd 0 9.1f
cpin_start start 0 8.6f
cpin_range range 0 3.5f
cpin_comp comp 0 23.9f

* output loads
cdone done 0 10f
cdata9 data9 0 10f
cdata8 data8 0 10f
cdata7 data7 0 10f
cdata6 data6 0 10f
cdata5 data5 0 10f
cdata4 data4 0 10f
cdata3 data3 0 10f
cdata2 data2 0 10f
cdata1 data1 0 10f
cdata0 data0 0 10f

.save v(range) v(pd) v(clk) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xdut.vx) v(xdut.vxr) v(xdut.pm) v(xdut.lclk) v(clk_sar) v(rst_n) v(start) v(comp) v(sample) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin_src) v(vrefh_src) i(vvdd) i(vvrefh)

.control
* xspice devices lower trtol to 1, which doubles the time points; 7 is the default of a deck without them
set xtrtol=7
set wr_singlescale
set wr_vecnames
* the run ends about 80 ns after done, so a lost clk_sar edge leaves done outside it
tran 2n $&stop
wrdata convert.dat v(clk) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xdut.vx) v(xdut.vxr) v(xdut.pm) v(xdut.lclk) v(clk_sar) v(rst_n) v(start) v(comp) v(sample) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin_src) v(vrefh_src) v(range) v(pd) i(vvdd) i(vvrefh)
.endc
.end
