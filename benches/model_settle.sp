imasar model block run: msb and lsb plates through the trial steps of two conversions
.options num_threads=1 klu

* one converter dac: strings, trees, switches, array and preamp as in the core
.subckt dac_path c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vin_src refh rst rst_b boost boost_b smp smp_b cnv cnv_b com_src vdd pm pl
rvrefh refh refh_pin 1
rvrefl vrefl 0 1
rrhm refh_pin fhm 0.5
rrlm vrefl flm 0.5
rrhl refh_pin fhl 0.5
rrll vrefl fll 0.5
crhm fhm 0 100f
crlm flm 0 100f
crhl fhl 0 100f
crll fll 0 100f
xfm fhm flm rhm rlm 0 0 vdd 0 imasar_feed
xfl fhl fll rhl rll 0 0 vdd 0 imasar_feed
xsm rlm m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 rhm 0 imasar_string
xsl rll l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 rhl 0 imasar_string
xtm rlm m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 c9 c8 c7 c6 c5 msb vdd 0 imasar_tap_tree
xtl rll l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 c4 c3 c2 c1 c0 lsb vdd 0 imasar_tap_tree
rvin vin_src vin 1k
rcom com_src com 1k
xsw vin msb lsb vrefl com pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl vrefl vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f
.ends dac_path

vvdd vdd 0 {vdd}
vvrefh refh 0 {vrefh}
vvcom com 0 {vcom}

* phases through the clock generator's own output cells
* the boosted switches close at 100 ns, once their capacitors have charged from the operating point.
* rst falls 16 ns after the clk edge at 250 ns, as after clk_sar at ss_cold, then smp and cnv 3 ns apart
vrst_in rst_in 0 pwl(0 {vdd} 266n {vdd} 267n 0)
vboost_in boost_in 0 pwl(0 0 100n 0 101n {vdd} 266n {vdd} 267n 0)
vsmp_in smp_in 0 pwl(0 0 100n 0 101n {vdd} 269n {vdd} 270n 0)
vcnv_in cnv_in 0 pwl(0 0 272n 0 273n {vdd})
xrst_b rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_4
xrst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
xboost_b boost_in 0 0 vdd vdd boost_b sky130_fd_sc_hd__inv_4
xboost boost_b 0 0 vdd vdd boost sky130_fd_sc_hd__inv_4
xsmp_b smp_in 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_4
xsmp smp_b 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4
xcnv_b cnv_in 0 0 vdd vdd cnv_b sky130_fd_sc_hd__inv_4
xcnv cnv_b 0 0 vdd vdd cnv sky130_fd_sc_hd__inv_4

* the paths, their inputs and their code sources are added by benches/model.py
