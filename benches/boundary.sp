imasar boundary step of the string and capacitor DAC
.options num_threads=1

* references
vrefh refh 0 {vrefh}
vcom com 0 {vcom}

* msb and lsb strings, 1 ohm at each end
rmsb_top refh m32 1
rmsb_bottom m0 0 1
xmsb m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 0 imasar_string
rlsb_top refh l32 1
rlsb_bottom l0 0 1
xlsb l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32 0 imasar_string

* array with both plates stepped in turn, pr at vrefl
* the 1 tohm dc paths hold vx and vxr for .op and move them by under 1e-9 of a step in 40 ns
vpm pm 0 pwl(0 0 10n 0 11n 1)
vpl pl 0 pwl(0 0 25n 0 26n 1)
xarray pm pl 0 vx vxr 0 imasar_cap_array
rvx vx com 1e12
rvxr vxr com 1e12

.control
set num_threads=1
save m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32
+ refh vx vxr pm pl

* tap voltages
op
let msb = vector(33)
let lsb = vector(33)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let msb[$k] = v(m$k)
  let lsb[$k] = v(l$k)
end

* charge transfer into vx - vxr
tran 1n 40n

* files for boundary.py
set wr_vecnames
set numdgt=15
wrdata boundary_transfer.txt v(vx) v(vxr) v(pm) v(pl) v(refh)
setplot new
let msb = op1.msb
let lsb = op1.lsb
wrdata boundary_taps.txt msb lsb
.endc
.end
