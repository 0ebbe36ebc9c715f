latch resolution of 0.1 lsb at vx

.options num_threads=1

* reltol is tightened to 1e-5 here, because at 1e-4 a 0.15 mv split at vx came out
* with the wrong sign at ff_hot while 0.3 mv resolved
.options reltol=1e-5
.param delta=0.15m

vdd vdd 0 {vdd}

* 4 mhz clock through a kit inverter
vclk clock 0 pulse({vdd} 0 100n 1n 1n 124n 250n)
rclk clock clock_r 50
xclk clock_r 0 0 vdd vdd lclk sky130_fd_sc_hd__inv_1

* vx above vxr by 0.1 lsb, comp must fall
vxp sxp 0 {vcom + delta/2}
vrp srp 0 {vcom - delta/2}
rxp sxp vxp 1k
rrp srp vxrp 1k
cxp vxp 0 918f
crp vxrp 0 918f
xprep vxrp vxp outpp outnp 0 vdd 0 imasar_preamp
cwpp outpp 0 5f
cwnp outnp 0 5f
xlatp outpp outnp lclk comp_pos vdd 0 imasar_latch

* vx below vxr by 0.1 lsb, comp must rise
vxn sxn 0 {vcom - delta/2}
vrn srn 0 {vcom + delta/2}
rxn sxn vxn 1k
rrn srn vxrn 1k
cxn vxn 0 918f
crn vxrn 0 918f
xpren vxrn vxn outpn outnn 0 vdd 0 imasar_preamp
cwpn outpn 0 5f
cwnn outnn 0 5f
xlatn outpn outnn lclk comp_neg vdd 0 imasar_latch

* each latch starts holding the wrong answer
.ic v(xlatp.q)={vdd} v(xlatp.qb)=0 v(xlatn.q)=0 v(xlatn.qb)={vdd}

.control
save lclk comp_pos comp_neg vdd
tran 0.1n 300n
let low_level = 0.1*v(vdd)[0]
let high_level = 0.9*v(vdd)[0]
let half_level = 0.5*v(vdd)[0]
meas tran clock_edge when v(lclk)=half_level rise=1
meas tran pos_settled when v(comp_pos)=low_level fall=1
meas tran neg_settled when v(comp_neg)=high_level rise=1
meas tran pos_level find v(comp_pos) at=200n
meas tran neg_level find v(comp_neg) at=200n
meas tran pos_held find v(comp_pos) at=300n
meas tran neg_held find v(comp_neg) at=300n
let resolve_pos_ns = (pos_settled - clock_edge)*1e9
let resolve_neg_ns = (neg_settled - clock_edge)*1e9
let comp_pos = pos_level gt half_level
let comp_neg = neg_level gt half_level
let held_pos = pos_held gt half_level
let held_neg = neg_held gt half_level
let sign_ok = (comp_pos eq 0) and (comp_neg eq 1) and (held_pos eq 0) and (held_neg eq 1)
print resolve_pos_ns resolve_neg_ns comp_pos comp_neg held_pos held_neg sign_ok
.endc
