imasar model block run: tap voltages of both strings and the plates' weights on vx - vxr
.options num_threads=1

vvdd vdd 0 {vdd}
vvcom com 0 {vcom}

* bench references through 1 ohm, the parent's 0.5 ohm and 0.1 pf to each string's feed, range 0
vvrefh refh_src 0 {vrefh}
rvrefh refh_src refh 1
rvrefl vrefl 0 1
rrhm refh fhm 0.5
rrlm vrefl flm 0.5
rrhl refh fhl 0.5
rrll vrefl fll 0.5
crhm fhm 0 100f
crlm flm 0 100f
crhl fhl 0 100f
crll fll 0 100f
xfm fhm flm rhm rlm 0 0 vdd 0 imasar_feed
xfl fhl fll rhl rll 0 0 vdd 0 imasar_feed
xmsb rlm m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 rhm 0 imasar_string
xlsb rll l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 rhl 0 imasar_string

* array with the switches open and the preamp on vx and vxr, each plate driven in turn
* a small-signal transfer at vx = vxr = vcom, because the preamp's input capacitance changes
* with a large step on vx: a 1 v step on pm read the lsb weight 8 % low against the array's own
* 0.3 gohm holds vx and vxr within 2 mv of vcom against the 6 pa that the switches' junctions
* leak at 85 c, which pulled them to 70 mv through 1 tohm and cut the preamp pair off
* the paths are noiseless, and their pole near 500 hz moves the 100 khz weights by 3e-5
vpm pm 0 dc {vrefh/2} ac 1
vpl pl 0 dc 0 ac 0
xsw vin_dc msb_dc 0 vrefl com pm pl vx vxr 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 imasar_switches
vvin vin_dc 0 {vrefh/2}
vmsb msb_dc 0 {vrefh/2}
xarray pm pl vrefl vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
rvx vx com 3e8 noisy=0
rvxr vxr com 3e8 noisy=0
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f

.control
set num_threads=1
save rlm m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 rhm
+ rll l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 rhl
+ vx vxr com

* tap voltages, and the floating plates against vcom
op
let msb = vector(33)
let lsb = vector(33)
let msb[0] = v(rlm)
let lsb[0] = v(rll)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let msb[$k] = v(m$k)
  let lsb[$k] = v(l$k)
end
let msb[32] = v(rhm)
let lsb[32] = v(rhl)
let levels = vector(33)
let levels = levels * 0
let levels[0] = v(vx)
let levels[1] = v(vxr)
let levels[2] = v(com)

* transfer of each plate into vx - vxr
ac lin 1 100k 100k
let weight_msb = real(v(vx) - v(vxr))
alter vpm ac = 0
alter vpl ac = 1
ac lin 1 100k 100k
let weight_lsb = real(v(vx) - v(vxr))

set wr_vecnames
set numdgt=15
setplot new
let msb = op1.msb
let lsb = op1.lsb
let levels = op1.levels
let weights = vector(33)
let weights = weights * 0
let weights[0] = ac1.weight_msb
let weights[1] = ac2.weight_lsb
wrdata model_taps.txt msb lsb weights levels
.endc
.end
