.subckt imasar_core vin vrefh vrefl vcom clk clk_sar comp sample track code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range pd vdd vss

* reference wiring, 0.5 ohm and 0.1 pf to each string's feed
* the 0.5 ohm includes the string's own 0.15 ohm end, which capacitance-only extraction drops
rrhm vrefh fhm 0.5
rrlm vrefl flm 0.5
rrhl vrefh fhl 0.5
rrll vrefl fll 0.5
crhm fhm vss 100f
crlm flm vss 100f
crhl fhl vss 100f
crll fll vss 100f

* feeds and footers, the same cell at both strings
xfm fhm flm rhm rlm range pd vdd vss imasar_feed
xfl fhl fll rhl rll range pd vdd vss imasar_feed

* strings and trees
xsm rlm tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 tm16 tm17 tm18 tm19 tm20 tm21 tm22 tm23 tm24 tm25 tm26 tm27 tm28 tm29 tm30 tm31 rhm vss imasar_string
xsl rll tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 tl16 tl17 tl18 tl19 tl20 tl21 tl22 tl23 tl24 tl25 tl26 tl27 tl28 tl29 tl30 tl31 rhl vss imasar_string
xtm rlm tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tm15 tm16 tm17 tm18 tm19 tm20 tm21 tm22 tm23 tm24 tm25 tm26 tm27 tm28 tm29 tm30 tm31 code9 code8 code7 code6 code5 msb vdd vss imasar_tap_tree
xtl rll tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 tl16 tl17 tl18 tl19 tl20 tl21 tl22 tl23 tl24 tl25 tl26 tl27 tl28 tl29 tl30 tl31 code4 code3 code2 code1 code0 lsb vdd vss imasar_tap_tree

* sampling network
xsw vin msb lsb vrefl vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd vss imasar_switches
xcap pm pl vrefl vx vxr vss imasar_cap_array
* routing between the switches, the preamp and the array's ports, about 50 um each
* the array's own wiring, which these loads once estimated, is now in its extraction
cwpm pm vss 5f
cwpl pl vss 5f
cwvx vx vss 5f
cwvxr vxr vss 5f

* comparator
xpre vxr vx pp pn pd vdd vss imasar_preamp
xlat pp pn lclk comp vdd vss imasar_latch

* control
xcg clk sample track lclk clk_sar rst rst_b boost boost_b smp smp_b cnv cnv_b pd vdd vss imasar_clockgen

.ends imasar_core
