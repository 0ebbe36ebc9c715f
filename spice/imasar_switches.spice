.subckt imasar_bootstrap in gate bottom on on_b vdd vss

* boost capacitor, about 210 ff against about 25 ff on the gate
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* charge while off
* bottom follows on_b four inverters late. on the fall the gate is then off before bottom leaves the
* input, so no current flows from it to vss. on the rise the gate draws its charge from the capacitor
* while bottom is still held, so bottom never floats below vss with the input near vdd
xlate1 on_b vss vss vdd vdd early sky130_fd_sc_hd__inv_1
xlate2 early vss vss vdd vdd early_b sky130_fd_sc_hd__inv_1
xlate3 early_b vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xlate4 late vss vss vdd vdd late_b sky130_fd_sc_hd__inv_1
* long channels where a device holds the boosted gate or top off, against leakage at ff_hot
xpct vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 um keeps bottom within 25 mv of vss while the gate charges from the capacitor
xnbot bottom late_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lift while on
* 2 um: a slower rise of the gate kicks the input less through the switch's overlap
xpgate top lift gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnin in gate bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlift lift gate bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkick lift on bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpunlift top gate lift top sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge while off
* the middle node sits at vdd while the switch is on, so the stack then carries no more than in.
* as the switch opens, xnoff carries most of vin + vdd for a moment, until the gate has let go
xnoff gate vdd middle middle sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnstack middle on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmiddle vdd on_b middle vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wells
* bottom is an isolated p-well in a deep n-well on top, joined to the pfets' n-well, so it never sits
* more than vdd below it and only top's junction to the substrate carries the boost. middle is an
* isolated p-well in a deep n-well on vdd. the junctions are capacitance from the kit's cj and cjsw at
* estimated well sizes, because the cell is not drawn yet: bottom 8 x 6 um in a 10 x 8 um deep n-well,
* middle 3 x 4 um. the kit's pw2dn and ps2dn subcircuits leak only picoamperes here, but their series
* resistance of about 1e-11 ohm stalls a transient ("timestep too small") where a junction's node is
* driven through a real impedance, as middle is
cbottom bottom top 30f
cmiddle middle vdd 10f
ctop top vss 35f
.ends imasar_bootstrap

.subckt imasar_switches vin msb lsb vrefl vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd vss

* input to msb plate
* bootstrapped, with its body on the driver's bottom plate: about 200 ohm at every input level
xbin vin gin bin smp smp_b vdd vss imasar_bootstrap
xnin vin gin pm bin sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* reset of vx and vxr, two identical pairs of switches so that their injection is common mode
* bootstrapped from one driver while sampling, and alone in setting the sampling instant. 1 um (about
* 1.2 kohm) carries the array's tracking current within the lag budget. the two sides of the array reach
* ac ground through unequal impedances when these open (pm through the input switch, pr on vrefl), so
* part of their channel charge lands as a difference, 0.09 mv at 1.5 um and 0.04 mv at 1 um at tt
xbrst vcom grst brst boost boost_b vdd vss imasar_bootstrap
xnbrx vcom grst vx brst sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbrr vcom grst vxr brst sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcom decoupling, 3.9 pf
* without it the reset switches' channel charge pulled the 1 kohm vcom node 0.3 v down while they
* opened, and vx, slower to follow through pm, kept 0.2 mv of it against vxr
xcvcom0 vcom vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcom1 vcom vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcom2 vcom vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcom3 vcom vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* transmission gates hold vx and vxr at vcom in idle, while the boost capacitors charge, and open once
* boost has taken over, so that their channel charge is gone from vx and vxr before the sampling instant
* nfet 4 um: about 80 kohm at vcom, ss_cold, enough to hold a node that only leaks
* pfet 4 um / 1 um: at ff, 1.7 v, 85 c with vx 70 mv below vdd a 0.15 um pfet leaks 2.5 na (5 lsb over a
* conversion), the long one leaves 7 pa on vx, mostly junction, against 6 pa on vxr
xnrstx vcom rst vx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprstx vcom rst_b vx vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrstr vcom rst vxr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprstr vcom rst_b vxr vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends imasar_switches
