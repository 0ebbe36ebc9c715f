.subckt imasar_clockgen clk sample track lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b pd vdd vss

* clock gate and latch clock
* stops lclk and clk_sar in power-down while clk runs. its latch takes pd only while clk is low, so a
* change of pd near a rising edge can at worst shorten one pulse, which the sar's synchroniser absorbs.
* its output edges are sharp, so it drives the latch's clock inverter and the delay chain directly
xrun pd vss vss vdd vdd run sky130_fd_sc_hd__inv_1
xgate clk run vss vss vdd vdd lclk sky130_fd_sc_hd__dlclkp_1

* sar clock, clk delayed by td
* two delay cells, each loaded by 430 ff, then a clock buffer that gives the flip-flops a sharp edge.
* each loaded cell's slow edge costs the converter's transient about 50 time points at every clock
* edge, so two cells with twice the load give the same td at half that cost. an unloaded chain long
* enough for td ripples on every edge, and an rc delay's slow ramp let the flip-flops race through
xtd1 lclk vss vss vdd vdd td1 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdc1 td1 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xtd2 td1 vss vss vdd vdd td2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdc2 td2 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* about 30 flip-flop clock pins
xsarclk td2 vss vss vdd vdd clk_sar sky130_fd_sc_hd__clkbuf_8

* phase delays
* 5 stages each: at least 1 ns between phases at ff_hot
xs1_1 sample vss vss vdd vdd s1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_2 s1_1 vss vss vdd vdd s1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_3 s1_2 vss vss vdd vdd s1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_4 s1_3 vss vss vdd vdd s1_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_5 s1_4 vss vss vdd vdd s1 sky130_fd_sc_hd__clkdlybuf4s50_1
xt1_1 track vss vss vdd vdd t1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xt1_2 t1_1 vss vss vdd vdd t1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xt1_3 t1_2 vss vss vdd vdd t1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xt1_4 t1_3 vss vss vdd vdd t1_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xt1_5 t1_4 vss vss vdd vdd t1 sky130_fd_sc_hd__clkdlybuf4s50_1
xt2_1 t1 vss vss vdd vdd t2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xt2_2 t2_1 vss vss vdd vdd t2_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xt2_3 t2_2 vss vss vdd vdd t2_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xt2_4 t2_3 vss vss vdd vdd t2_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xt2_5 t2_4 vss vss vdd vdd t2 sky130_fd_sc_hd__clkdlybuf4s50_1
xt3_1 t2 vss vss vdd vdd t3_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xt3_2 t3_1 vss vss vdd vdd t3_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xt3_3 t3_2 vss vss vdd vdd t3_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xt3_4 t3_3 vss vss vdd vdd t3_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xt3_5 t3_4 vss vss vdd vdd t3 sky130_fd_sc_hd__clkdlybuf4s50_1

* non-overlapping phases
* rst holds vx in idle and hands it to boost once t2 has risen, so the bootstrapped reset pair alone
* sets the sampling instant when boost falls with sample. the input switch follows track, so it stays
* open in idle while its capacitor charges, and cnv keeps the msb tap on pm then
xt2b t2 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1
xrstb sample s1 t2_b vss vss vdd vdd rst_b sky130_fd_sc_hd__nand3_2
xrst rst_b vss vss vdd vdd rst sky130_fd_sc_hd__inv_4
xboostb sample s1 t1 vss vss vdd vdd boost_b sky130_fd_sc_hd__nand3_2
xboost boost_b vss vss vdd vdd boost sky130_fd_sc_hd__inv_4
xsmpb t1 t2 vss vss vdd vdd smp_b sky130_fd_sc_hd__nand2_2
xsmp smp_b vss vss vdd vdd smp sky130_fd_sc_hd__inv_4
xcnvn track t3 vss vss vdd vdd cnv_raw sky130_fd_sc_hd__nor2_2
xcnv cnv_raw vss vss vdd vdd cnv_b sky130_fd_sc_hd__inv_4
xcnvb cnv_b vss vss vdd vdd cnv sky130_fd_sc_hd__inv_4

.ends imasar_clockgen
