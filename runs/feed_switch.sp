string feed through a range change each way: current from vdd into vrefh while the feeds cross over
.options num_threads=1 klu method=gear

vvdd vdd 0 {vdd}
vvrefh vrefh_src 0 {vrefh}
rvrefh vrefh_src vrefh 1
rwire vrefh refh 0.5
vvrefl refl 0 0
vrange range_src 0 pwl(0 0 200n 0 201n {vdd} 1.2u {vdd} 1.201u 0)
rrange range_src range 50
.csparam half={vdd/2}

xfeed refh refl top bottom range 0 vdd 0 imasar_feed
xstring bottom t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 top 0 imasar_string

.control
set num_threads=1
save i(vvrefh) v(top) v(xfeed.gate0) v(xfeed.gate1)
tran 0.1n 2.2u
* current into the vrefh source is current that came from vdd
let into_vrefh = i(vvrefh) * (i(vvrefh) gt 0)
* the range-0 feed's gate couples its rise into vrefh through the gate's overlap within the first few
* ns, so conduction through both feeds is read after that
meas tran edge_charge_c integ into_vrefh from=190n to=205n
meas tran up_peak_a max into_vrefh from=205n to=1.1u
meas tran up_charge_c integ into_vrefh from=205n to=1.1u
meas tran down_peak_a max into_vrefh from=1.19u to=2.2u
meas tran down_charge_c integ into_vrefh from=1.19u to=2.2u
meas tran top_range1_v find v(top) at=1.1u
meas tran top_range0_v find v(top) at=2.2u
meas tran gate1_on_ns when v(xfeed.gate1)=$&half fall=1
let edge_charge_pc = edge_charge_c*1e12
let up_peak_ma = up_peak_a*1e3
let up_charge_pc = up_charge_c*1e12
let down_peak_ma = down_peak_a*1e3
let down_charge_pc = down_charge_c*1e12
let gate1_delay_ns = gate1_on_ns*1e9 - 201
echo "gate_edge_charge_pc = $&edge_charge_pc"
echo "overlap_up_peak_ma = $&up_peak_ma"
echo "overlap_up_charge_pc = $&up_charge_pc"
echo "overlap_down_peak_ma = $&down_peak_ma"
echo "overlap_down_charge_pc = $&down_charge_pc"
echo "range1_feed_on_ns = $&gate1_delay_ns"
echo "top_range1_v = $&top_range1_v"
echo "top_range0_v = $&top_range0_v"
.endc
.end
