.subckt imasar_cap_array pm pl pr vx vxr vss
* vx and vxr go on c0, the capm top plate, because the met3 bottom plate on c1 carries the substrate parasitic
* 3.5 um x 3.5 um units, 26.6 fF: 0.13% sigma keeps the boundary step within budget

* msb plate, 32 units
xcm0 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm1 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm2 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm3 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm4 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm5 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm6 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm7 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm8 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm9 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm10 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm11 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm12 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm13 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm14 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm15 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm16 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm17 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm18 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm19 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm20 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm21 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm22 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm23 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm24 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm25 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm26 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm27 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm28 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm29 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm30 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcm31 vx pm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* lsb plate, 1 unit
xcl0 vx pl sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* replica, 33 units
xcr0 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr1 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr2 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr3 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr4 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr5 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr6 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr7 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr8 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr9 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr10 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr11 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr12 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr13 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr14 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr15 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr16 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr17 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr18 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr19 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr20 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr21 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr22 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr23 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr24 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr25 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr26 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr27 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr28 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr29 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr30 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr31 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr32 vxr pr sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* dummy ring, 38 units around the 6 x 11 core, both plates at vss
xcd0 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd20 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd21 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd22 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd23 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd24 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd25 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd26 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd27 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd28 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd29 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd30 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd31 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd32 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd33 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd34 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd35 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd36 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcd37 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends imasar_cap_array
