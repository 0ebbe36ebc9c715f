.subckt imasar_tap_tree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 sel4 sel3 sel2 sel1 sel0 out vdd vss

* select complements
xinv0 sel0 vss vss vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xinv1 sel1 vss vss vdd vdd sel1_b sky130_fd_sc_hd__inv_1
xinv2 sel2 vss vss vdd vdd sel2_b sky130_fd_sc_hd__inv_1
xinv3 sel3 vss vss vdd vdd sel3_b sky130_fd_sc_hd__inv_1
xinv4 sel4 vss vss vdd vdd sel4_b sky130_fd_sc_hd__inv_1

* fine decode, sel2..sel0, shared by the four branches
xfine_nand0 sel2_b sel1_b sel0_b vss vss vdd vdd fine0_b sky130_fd_sc_hd__nand3_1
xfine_nand1 sel2_b sel1_b sel0 vss vss vdd vdd fine1_b sky130_fd_sc_hd__nand3_1
xfine_nand2 sel2_b sel1 sel0_b vss vss vdd vdd fine2_b sky130_fd_sc_hd__nand3_1
xfine_nand3 sel2_b sel1 sel0 vss vss vdd vdd fine3_b sky130_fd_sc_hd__nand3_1
xfine_nand4 sel2 sel1_b sel0_b vss vss vdd vdd fine4_b sky130_fd_sc_hd__nand3_1
xfine_nand5 sel2 sel1_b sel0 vss vss vdd vdd fine5_b sky130_fd_sc_hd__nand3_1
xfine_nand6 sel2 sel1 sel0_b vss vss vdd vdd fine6_b sky130_fd_sc_hd__nand3_1
xfine_nand7 sel2 sel1 sel0 vss vss vdd vdd fine7_b sky130_fd_sc_hd__nand3_1
xfine_inv0 fine0_b vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_1
xfine_inv1 fine1_b vss vss vdd vdd fine1 sky130_fd_sc_hd__inv_1
xfine_inv2 fine2_b vss vss vdd vdd fine2 sky130_fd_sc_hd__inv_1
xfine_inv3 fine3_b vss vss vdd vdd fine3 sky130_fd_sc_hd__inv_1
xfine_inv4 fine4_b vss vss vdd vdd fine4 sky130_fd_sc_hd__inv_1
xfine_inv5 fine5_b vss vss vdd vdd fine5 sky130_fd_sc_hd__inv_1
xfine_inv6 fine6_b vss vss vdd vdd fine6 sky130_fd_sc_hd__inv_1
xfine_inv7 fine7_b vss vss vdd vdd fine7 sky130_fd_sc_hd__inv_1

* coarse decode, sel4..sel3
xcoarse_nand0 sel4_b sel3_b vss vss vdd vdd coarse0_b sky130_fd_sc_hd__nand2_1
xcoarse_nand1 sel4_b sel3 vss vss vdd vdd coarse1_b sky130_fd_sc_hd__nand2_1
xcoarse_nand2 sel4 sel3_b vss vss vdd vdd coarse2_b sky130_fd_sc_hd__nand2_1
xcoarse_nand3 sel4 sel3 vss vss vdd vdd coarse3_b sky130_fd_sc_hd__nand2_1
xcoarse_inv0 coarse0_b vss vss vdd vdd coarse0 sky130_fd_sc_hd__inv_1
xcoarse_inv1 coarse1_b vss vss vdd vdd coarse1 sky130_fd_sc_hd__inv_1
xcoarse_inv2 coarse2_b vss vss vdd vdd coarse2 sky130_fd_sc_hd__inv_1
xcoarse_inv3 coarse3_b vss vss vdd vdd coarse3 sky130_fd_sc_hd__inv_1

* every gate 8 um / 16 um: 21 ns with the cnv switch and plate at ss_cold, tap 20 (0.94 v)
* narrower gates leave the dead zone near 0.9 v too resistive, wider ones only add junction load

* branch 0, t0 to t7
xn0 t0 fine0 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp0 t0 fine0_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1 t1 fine1 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 t1 fine1_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 t2 fine2 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 t2 fine2_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 t3 fine3 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 t3 fine3_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn4 t4 fine4 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 t4 fine4_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn5 t5 fine5 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5 t5 fine5_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn6 t6 fine6 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6 t6 fine6_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn7 t7 fine7 branch0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp7 t7 fine7_b branch0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* branch 1, t8 to t15
xn8 t8 fine0 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp8 t8 fine0_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn9 t9 fine1 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp9 t9 fine1_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn10 t10 fine2 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp10 t10 fine2_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn11 t11 fine3 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp11 t11 fine3_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn12 t12 fine4 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp12 t12 fine4_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn13 t13 fine5 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp13 t13 fine5_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn14 t14 fine6 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp14 t14 fine6_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn15 t15 fine7 branch1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp15 t15 fine7_b branch1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* branch 2, t16 to t23
xn16 t16 fine0 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp16 t16 fine0_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn17 t17 fine1 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp17 t17 fine1_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn18 t18 fine2 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp18 t18 fine2_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn19 t19 fine3 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp19 t19 fine3_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn20 t20 fine4 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp20 t20 fine4_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn21 t21 fine5 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp21 t21 fine5_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn22 t22 fine6 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp22 t22 fine6_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn23 t23 fine7 branch2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp23 t23 fine7_b branch2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* branch 3, t24 to t31
xn24 t24 fine0 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp24 t24 fine0_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn25 t25 fine1 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp25 t25 fine1_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn26 t26 fine2 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp26 t26 fine2_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn27 t27 fine3 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp27 t27 fine3_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn28 t28 fine4 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp28 t28 fine4_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn29 t29 fine5 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp29 t29 fine5_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn30 t30 fine6 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp30 t30 fine6_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn31 t31 fine7 branch3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp31 t31 fine7_b branch3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* branch to output
xnb0 branch0 coarse0 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb0 branch0 coarse0_b out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb1 branch1 coarse1 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb1 branch1 coarse1_b out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb2 branch2 coarse2 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb2 branch2 coarse2_b out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb3 branch3 coarse3 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb3 branch3 coarse3_b out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends imasar_tap_tree
