clock generator delays and phase gaps
.options num_threads=1

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 124n 250n)
rclk clk_src clk 50
vsmp smp_src 0 pulse(0 {vdd} 100n 1n 1n 200n 400n)
xdrv smp_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xtrk smp_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xcg clk sample track lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b 0 vdd 0 imasar_clockgen

* estimated loads: 40 flip-flop clock pins, switch gates
csar clk_sar 0 100f
crst rst 0 30f
crstb rst_b 0 30f
cboost boost 0 30f
cboostb boost_b 0 30f
csmp smp 0 60f
csmpb smp_b 0 60f
ccnv cnv 0 60f
ccnvb cnv_b 0 60f
clclk lclk 0 20f

.tran 0.1n 600n
.meas tran td_rise trig v(clk) val='vdd/2' rise=1 targ v(clk_sar) val='vdd/2' rise=1
.meas tran td_fall trig v(clk) val='vdd/2' fall=1 targ v(clk_sar) val='vdd/2' fall=1
.meas tran gap_cnv_rst trig v(cnv) val='vdd/2' fall=1 targ v(rst) val='vdd/2' rise=1
.meas tran gap_rst_smp trig v(rst) val='vdd/2' rise=1 targ v(smp) val='vdd/2' rise=1
.meas tran gap_boost_smp_off trig v(boost) val='vdd/2' fall=1 targ v(smp) val='vdd/2' fall=1
.meas tran gap_cnv_boost trig v(cnv) val='vdd/2' fall=1 targ v(boost) val='vdd/2' rise=1
.meas tran overlap_boost_rst trig v(boost) val='vdd/2' rise=1 targ v(rst) val='vdd/2' fall=1
.meas tran gap_smp_cnv trig v(smp) val='vdd/2' fall=1 targ v(cnv) val='vdd/2' rise=1
.end
