imasar idle current in power-down with clk running, the sar as its gate netlist on transistors
.include $ROOT/spice/imasar.spice
.options num_threads=1 klu method=gear
.param range=0

* bench sources and their impedances
vvdd vdd 0 {vdd}
vvrefh vrefh_src 0 {vrefh}
rvrefh vrefh_src vrefh 1
vvrefl vrefl_src 0 0
rvrefl vrefl_src vrefl 1
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
vvin vin_src 0 {vrefh/2}
rvin vin_src vin 1k

* clk runs, reset released, start high, pd high throughout
vclk clk_src 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_src clk 50
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
vstart start_src 0 {vdd}
rstart start_src start 50
vrange range_src 0 {range*vdd}
rrange range_src range 50
vpd pd_src 0 {vdd}
rpd pd_src pd 50

xdut vin vrefh vrefl vcom clk rst_n pd start range data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 imasar
cdone done 0 10f

* the set-reset latch holds its last decision, which an operating point may leave between states
.nodeset v(xdut.xcore.xlat.q)=0 v(xdut.xcore.xlat.qb)={vdd}

.control
set num_threads=1
save i(vvdd) i(vvrefh) v(xdut.clk_sar) v(xdut.xcore.lclk)
tran 2n 2u
* the current of each supply over the last four clock periods, each as a magnitude, because the
* unchosen feed's leakage leaves vdd and enters vrefh
meas tran vdd_a avg i(vvdd) from=1u to=2u
meas tran vrefh_a avg i(vvrefh) from=1u to=2u
meas tran clk_sar_max_v max v(xdut.clk_sar) from=1u to=2u
meas tran lclk_max_v max v(xdut.xcore.lclk) from=1u to=2u
let idle_vdd = abs(vdd_a)*1e6
let idle_vrefh = abs(vrefh_a)*1e6
let idle_total = idle_vdd + idle_vrefh
echo "idle_vdd_ua = $&idle_vdd"
echo "idle_vrefh_ua = $&idle_vrefh"
echo "idle_current_ua = $&idle_total"
echo "idle_clk_sar_max_v = $&clk_sar_max_v"
echo "idle_lclk_max_v = $&lclk_max_v"
.endc
.end
