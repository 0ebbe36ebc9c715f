comparator operating point, gain and output time constant

.options num_threads=1

vdd vdd 0 {vdd}
vpre vdd_pre 0 {vdd}
vxr vxr 0 dc {vcom} ac 0.5
vx vx 0 dc {vcom} ac -0.5

xpre vxr vx outp outn 0 vdd_pre 0 imasar_preamp
cwp outp 0 5f
cwn outn 0 5f
xlat outp outn lclk comp vdd 0 imasar_latch
vclk clock 0 pulse({vdd} 0 10n 1n 1n 124n 250n)
rclk clock clock_r 50
xclk clock_r 0 0 vdd vdd lclk sky130_fd_sc_hd__inv_1
.nodeset v(xlat.q)=0 v(xlat.qb)={vdd}
.ic v(xlat.q)=0 v(xlat.qb)={vdd}

.control
save outp outn xpre.tail vpre#branch xlat.tail xlat.dp @m.xlat.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xlat.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xlat.xm1.msky130_fd_pr__pfet_01v8[id]

* preamp bias
op
let out_cm = v(outp)
let tail_node = v(xpre.tail)
let tail_ua = @m.xpre.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
let preamp_ua = -i(vpre)*1e6
print out_cm tail_node tail_ua preamp_ua

* saturation margins, |vds| - |vdsat|
let margin_xmb = (abs(@m.xpre.xmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmb.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let margin_xmp = (abs(@m.xpre.xmp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmp.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let margin_xmt = (abs(@m.xpre.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let margin_xm1 = (abs(@m.xpre.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let margin_xm2 = (abs(@m.xpre.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let margin_xmd = (abs(@m.xpre.xmd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xmd.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_xm3 = (abs(@m.xpre.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_xm4 = (abs(@m.xpre.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm4.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_xm5 = (abs(@m.xpre.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin_xm6 = (abs(@m.xpre.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
print margin_xmb margin_xmp margin_xmt margin_xm1 margin_xm2 margin_xmd margin_xm3 margin_xm4 margin_xm5 margin_xm6

* gain and output pole
ac dec 50 1e3 1e10
let gain_mag = mag(v(outp) - v(outn))
meas ac gain find gain_mag at=1e4
let corner_mag = gain/sqrt(2)
meas ac pole_hz when gain_mag=corner_mag
let tau_ns = 1e9/(2*pi*pole_hz)
print gain tau_ns

* latch pair at the start of evaluation
tran 0.1n 20n
let start_level = 0.1
meas tran latch_vds find @m.xlat.xm1.msky130_fd_pr__pfet_01v8[vds] when v(xlat.dp)=start_level rise=1
meas tran latch_vdsat find @m.xlat.xm1.msky130_fd_pr__pfet_01v8[vdsat] when v(xlat.dp)=start_level rise=1
meas tran latch_id find @m.xlat.xm1.msky130_fd_pr__pfet_01v8[id] when v(xlat.dp)=start_level rise=1
meas tran latch_tail find v(xlat.tail) when v(xlat.dp)=start_level rise=1
meas tran latch_gate find v(outp) when v(xlat.dp)=start_level rise=1
let latch_margin_mv = (abs(latch_vds) - abs(latch_vdsat))*1e3
let latch_pair_ua = abs(latch_id)*1e6
print latch_margin_mv latch_pair_ua latch_tail latch_gate
.endc
