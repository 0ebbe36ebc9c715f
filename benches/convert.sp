imasar one conversion on transistors
.include $ROOT/spice/imasar.spice
.options num_threads=1
.param vin=0.7492676

* bench sources and their impedances
vvdd vdd 0 {vdd}
vvrefh vrefh_src 0 {vrefh}
rvrefh vrefh_src vrefh 1
vvrefl vrefl_src 0 0
rvrefl vrefl_src vrefl 1
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
vvin vin_src 0 {vin}
rvin vin_src vin 1k

* 4 mhz clock, reset low for 1 us, start high
vclk clk_src 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 {vdd} 1 {vdd})
rstart start_src start 50

xdut vin vrefh vrefl vcom clk rst_n start data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 imasar

* output loads
cdone done 0 10f
cdata9 data9 0 10f
cdata8 data8 0 10f
cdata7 data7 0 10f
cdata6 data6 0 10f
cdata5 data5 0 10f
cdata4 data4 0 10f
cdata3 data3 0 10f
cdata2 data2 0 10f
cdata1 data1 0 10f
cdata0 data0 0 10f

.save v(clk) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xdut.vx) v(xdut.vxr) v(xdut.pm) v(xdut.comp) v(xdut.sample) v(xdut.code9) v(xdut.code8) v(xdut.code7) v(xdut.code6) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(vin_src) v(vrefh_src) i(vvdd) i(vvrefh)

.control
set wr_singlescale
set wr_vecnames
tran 2n 5u
wrdata convert.dat v(clk) v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xdut.vx) v(xdut.vxr) v(xdut.pm) v(xdut.comp) v(xdut.sample) v(xdut.code9) v(xdut.code8) v(xdut.code7) v(xdut.code6) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(vin_src) v(vrefh_src) i(vvdd) i(vvrefh)
.endc
.end
