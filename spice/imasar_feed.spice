.subckt imasar_feed refh refl top bottom range pd vdd vss

* range select
xrange_p range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrange_n range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* break-before-make
* each feed's gate is a nand of its select and the other feed's gate, with strong pull-ups and weak
* pull-downs: a feed turns off in a few ns and turns on over about 50 ns, and only once the other gate
* has passed the nand's raised threshold, so the two feeds never conduct together.
* 8 um pfets: about 4 ns on the 7.6 pf gate of the range-0 feed. two 1 um / 1 um nfets in series
xgate0_pa gate0 range_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.74
xgate0_pb gate0 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.74
xgate0_na gate0 range_b mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate0_nb mid0 gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1_pa gate1 range vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.74
xgate1_pb gate1 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=13.74
xgate1_na gate1 range mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1_nb mid1 gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feeds
* l = 0.18 um: the unchosen feed has vdd - vrefh across it, and at 0.15 um leaks about 1 na/um from vdd
* into vrefh at ff_hot, 0.014 na/um at 0.18 um. bodies on vdd, since the range-0 drain reaches vdd in range 1
* 3.6 mm: 1.73 ohm at ss_cold with vsg = vrefh
xfeed0 top gate0 refh vdd sky130_fd_pr__pfet_01v8 w=3600 l=0.18 nf=360 ad=522 as=525 pd=3704 ps=3725
* 2.7 mm: 1.71 ohm at ss_hot with vsg = vdd
xfeed1 top gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2700 l=0.18 nf=270 ad=392 as=394 pd=2778 ps=2799

* footer
* opens in power-down, so the string floats up to its top and draws nothing
* 0.64 mm: 1.59 ohm at ss_hot. its 1.2 pf gate turns on in about 1 ns
xfoot_p foot_gate pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoot_n foot_gate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoot bottom foot_gate refl vss sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=64 ad=93 as=96 pd=659 ps=680

.ends imasar_feed
