.subckt imasar_switches vin msb lsb vrefl vcom pm pl vx vxr rst rst_b smp smp_b cnv cnv_b vdd vss

* input to msb plate
* 8 um / 16 um: settles a 1.5 v step to 1e-3 lsb in 1 us at ss_cold, reset switch in series
xnin vin smp pm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpin vin smp_b pm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vrefl to lsb plate
* 2 um / 4 um: pl returns to 0 v, where the nfet alone is strong
xnrefl vrefl smp pl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprefl vrefl smp_b pl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* msb tap to msb plate
* 8 um / 16 um: third gate of the msb path, sized with the tree for 21 ns at ss_cold
xnmsb msb cnv pm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmsb msb cnv_b pm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* lsb tap to lsb plate
* 2 um / 4 um: a pl error reaches vx at 1/32 of the weight of a pm error
xnlsb lsb cnv pl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplsb lsb cnv_b pl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset of vx and vxr, two identical switches so that their injection is common mode
* nfet 16 um: about 20 kohm at vcom, ss_cold, where the pfet hardly conducts
* pfet 4 um / 1 um: at ff, 1.7 v, 85 c with vx 70 mv below vdd a 0.15 um pfet leaks 2.5 na (5 lsb over a
* conversion), the long one leaves 7 pa on vx, mostly junction, against 6 pa on vxr
xnrstx vcom rst vx vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprstx vcom rst_b vx vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrstr vcom rst vxr vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprstr vcom rst_b vxr vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends imasar_switches
