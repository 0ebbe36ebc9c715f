.include imasar_core.spice

.subckt imasar vin vrefh vrefl vcom clk rst_n pd start range data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd vss
xcore vin vrefh vrefl vcom clk clk_sar comp sample track code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range pd vdd vss imasar_core
xsar clk_sar rst_n pd start range comp sample track code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd vss imasar_sar
.ends imasar
