comparator noise estimate

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* comparator noise is an estimate from .noise, combined by benches/noise.py
* the preamp output noise is integrated over its own pole, and the latch pair's through a
* window as long as the pair integrates; both start at 100 hz, below a 1024-point record

.options num_threads=1

vdd vdd 0 {vdd}

* preamp loaded by the latch in reset
* the reset latch loads the preamp less than an evaluating one, so the preamp noise reads high
* vx and vxr have no source resistance, because the kT/C noise of the array is counted apart
vxr vxr 0 dc {vcom} ac 1
vx vx 0 dc {vcom}
xpre vxr vx outp outn 0 vdd 0 imasar_preamp
cwp outp 0 5f
cwn outn 0 5f
xlat outp outn lclk_low comp vdd 0 imasar_latch
vlow lclk_low 0 0
.nodeset v(xlat.q)=0 v(xlat.qb)={vdd}

* latch input pair at the start of evaluation
* copies of xmt, xm1 and xm2 in imasar_latch, tail on, drains held near vss as after reset
vgp gate_p 0 dc {vcom} ac 1
vgn gate_n 0 dc {vcom}
xet pair_tail 0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xe1 drain_p gate_p pair_tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xe2 drain_n gate_n pair_tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
rdp drain_p 0 100 noisy=0
rdn drain_n 0 100 noisy=0

* integration window and input capacitance
* a second preamp and latch with equal inputs, clocked once
vxrw vxr_w 0 dc {vcom}
vxw vx_w 0 dc {vcom} ac 1
xprew vxr_w vx_w outp_w outn_w 0 vdd 0 imasar_preamp
cwpw outp_w 0 5f
cwnw outn_w 0 5f
vclk clock 0 pulse({vdd} 0 5n 1n 1n 124n 250n)
rclk clock clock_r 50
xclk clock_r 0 0 vdd vdd lclk sky130_fd_sc_hd__inv_1
xlatw outp_w outn_w lclk comp_w vdd 0 imasar_latch
.ic v(xlatw.q)=0 v(xlatw.qb)={vdd}

* weight of the drawn array on vx - vxr, pm driven, pl and pr at vrefl
* the 1 tohm paths only set the dc level of the floating plates
varray_pm array_pm 0 dc 0 ac 1
xarray array_pm 0 0 array_vx array_vxr 0 imasar_cap_array
varray_com array_com 0 dc {vcom}
rarray_vx array_vx array_com 1e12
rarray_vxr array_vxr array_com 1e12

* poly resistor noise check
ires 0 res_top dc 10u ac 1
xres res_top 0 0 sky130_fd_pr__res_high_po w=1 l=30

.control
op
let preamp_out_cm = v(outp)
let resistor_ohm = v(res_top)/10u
alter vgp dc = preamp_out_cm
alter vgn dc = preamp_out_cm
print preamp_out_cm resistor_ohm
print resistor_ohm > noise_figures.txt

* preamp output noise, referred to vx by noise.py
noise v(outp, outn) vxr dec 20 100 10g
setplot previous
wrdata noise_preamp.txt onoise_spectrum inoise_spectrum

* latch pair, referred to its own input
noise v(drain_p, drain_n) vgp dec 20 100 100g
setplot previous
wrdata noise_latch.txt inoise_spectrum

noise v(res_top) ires dec 10 1k 1meg
setplot previous
wrdata noise_resistor.txt onoise_spectrum

* input capacitance at vx
ac lin 1 1meg 1meg
let input_cap_ff = abs(imag(i(vxw)))/(2*pi*1meg)*1e15
let array_weight = real(v(array_vx) - v(array_vxr))
print input_cap_ff array_weight
print input_cap_ff >> noise_figures.txt
print array_weight >> noise_figures.txt

* window from tail on to the regenerating nodes leaving reset
save vdd xlatw.lclk_b xlatw.xp
tran 0.05n 8n
let half_level = 0.5*v(vdd)[0]
let low_level = 0.1*v(vdd)[0]
meas tran tail_on when v(xlatw.lclk_b)=half_level fall=1
meas tran window_end when v(xlatw.xp)=low_level rise=1
let window_ns = (window_end - tail_on)*1e9
print window_ns
print window_ns >> noise_figures.txt
.endc
