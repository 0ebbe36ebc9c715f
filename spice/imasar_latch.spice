.subckt imasar_latch inp inn lclk comp vdd vss

* clock inversion
* inv_2: drives the tail and four reset gates
xclk lclk vss vss vdd vdd lclk_b sky130_fd_sc_hd__inv_2

* tail switch
* 6 um: 1.6 ns decision at ss_cold
xmt tail lclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair
* 12/0.3: 0.33 mv rms over the 0.49 ns integration at ss_hot
xm1 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pairs
* minimum length for fast regeneration, narrow to keep dp, dn, xp and xn light
xm3 xp xn dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 xn xp dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 xp xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 xn xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss
* 0.5 um: the whole 125 ns low phase is left to clear the nodes
xr1 dp lclk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 dn lclk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 xp lclk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 xn lclk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch and output
* xn rises when inp is above inn, and its inverter sets q
xis xn vss vss vdd vdd set_b sky130_fd_sc_hd__inv_1
xir xp vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xnq set_b qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xnb reset_b q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
xbuf q vss vss vdd vdd comp sky130_fd_sc_hd__buf_2

.ends imasar_latch
