.subckt imasar_preamp inp inn outp outn pd vdd vss

* bias reference
* 98 kohm: 10 uA at tt
xrb bias_top nbias vss sky130_fd_pr__res_high_po w=1 l=300

* power-down
* the reference opens and nbias is grounded, so the tail and the bleed mirror carry nothing.
* 4 um: about 1 kohm in series with 98 kohm
xpd_top bias_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_bias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l = 1 um: the tail copy holds its ratio at 0.2 v vds
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the reference, 5 uA into the bleed bias diode
xmp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* 3x xmb, 30 uA; wide so that vdsat stays under the 0.16 v left at ss_cold
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
* 16/0.5: weak inversion for a low vgs at ss_cold, 8 um2 each for matching
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads and bleeds
* the bleeds take 11 of the 15 uA in each branch, so the loads run at 4 uA in weak inversion
* and the gain follows the 15:4 current ratio (3.5 to 4.5 over the corners)
* 8/1: outputs 1.15 to 1.25 v below vdd
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.2x xmd
xm5 outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm6 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38

* band limit
* 76 fF across the outputs halves the output noise and keeps the time constant near 3 ns
xcd outp outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends imasar_preamp
