.subckt imasar_clockgen clk sample lclk clk_sar rst rst_b smp smp_b cnv cnv_b vdd vss

* latch clock
xlclk clk vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_4

* sar clock, clk delayed by td
* 34 stages: td at least 10 ns at ff_hot, about 18 ns at ss_cold, so the latch has
* decided before the sar takes comp and the dac still gets over 200 ns
xtd1 clk vss vss vdd vdd td1 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd2 td1 vss vss vdd vdd td2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd3 td2 vss vss vdd vdd td3 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd4 td3 vss vss vdd vdd td4 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd5 td4 vss vss vdd vdd td5 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd6 td5 vss vss vdd vdd td6 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd7 td6 vss vss vdd vdd td7 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd8 td7 vss vss vdd vdd td8 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd9 td8 vss vss vdd vdd td9 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd10 td9 vss vss vdd vdd td10 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd11 td10 vss vss vdd vdd td11 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd12 td11 vss vss vdd vdd td12 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd13 td12 vss vss vdd vdd td13 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd14 td13 vss vss vdd vdd td14 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd15 td14 vss vss vdd vdd td15 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd16 td15 vss vss vdd vdd td16 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd17 td16 vss vss vdd vdd td17 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd18 td17 vss vss vdd vdd td18 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd19 td18 vss vss vdd vdd td19 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd20 td19 vss vss vdd vdd td20 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd21 td20 vss vss vdd vdd td21 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd22 td21 vss vss vdd vdd td22 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd23 td22 vss vss vdd vdd td23 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd24 td23 vss vss vdd vdd td24 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd25 td24 vss vss vdd vdd td25 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd26 td25 vss vss vdd vdd td26 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd27 td26 vss vss vdd vdd td27 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd28 td27 vss vss vdd vdd td28 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd29 td28 vss vss vdd vdd td29 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd30 td29 vss vss vdd vdd td30 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd31 td30 vss vss vdd vdd td31 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd32 td31 vss vss vdd vdd td32 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd33 td32 vss vss vdd vdd td33 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd34 td33 vss vss vdd vdd td34 sky130_fd_sc_hd__clkdlybuf4s50_1
* about 40 flip-flop clock pins
xsarclk td34 vss vss vdd vdd clk_sar sky130_fd_sc_hd__clkbuf_8

* phase delays of sample
* 5 stages each: at least 1 ns between phases at ff_hot
xs1_1 sample vss vss vdd vdd s1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_2 s1_1 vss vss vdd vdd s1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_3 s1_2 vss vss vdd vdd s1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_4 s1_3 vss vss vdd vdd s1_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xs1_5 s1_4 vss vss vdd vdd s1 sky130_fd_sc_hd__clkdlybuf4s50_1
xs2_1 s1 vss vss vdd vdd s2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xs2_2 s2_1 vss vss vdd vdd s2_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xs2_3 s2_2 vss vss vdd vdd s2_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xs2_4 s2_3 vss vss vdd vdd s2_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xs2_5 s2_4 vss vss vdd vdd s2 sky130_fd_sc_hd__clkdlybuf4s50_1
xs3_1 s2 vss vss vdd vdd s3_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xs3_2 s3_1 vss vss vdd vdd s3_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xs3_3 s3_2 vss vss vdd vdd s3_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xs3_4 s3_3 vss vss vdd vdd s3_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xs3_5 s3_4 vss vss vdd vdd s3 sky130_fd_sc_hd__clkdlybuf4s50_1

* non-overlapping phases
* rst rises after cnv falls and falls first, so it sets the sampling instant
xrstb sample s1 vss vss vdd vdd rst_b sky130_fd_sc_hd__nand2_2
xrst rst_b vss vss vdd vdd rst sky130_fd_sc_hd__inv_4
xsmpb s1 s2 vss vss vdd vdd smp_b sky130_fd_sc_hd__nand2_2
xsmp smp_b vss vss vdd vdd smp sky130_fd_sc_hd__inv_4
xcnvn sample s3 vss vss vdd vdd cnv_raw sky130_fd_sc_hd__nor2_2
xcnv cnv_raw vss vss vdd vdd cnv_b sky130_fd_sc_hd__inv_4
xcnvb cnv_b vss vss vdd vdd cnv sky130_fd_sc_hd__inv_4

.ends imasar_clockgen
