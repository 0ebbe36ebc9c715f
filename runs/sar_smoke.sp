imasar_sar gate netlist at 4 MHz with comp held high and low
.options num_threads=1

vsupply vdd 0 {vdd}

* controls through 100 ohm, 1 ns edges, reset released at 500 ns
vclock clock_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 499n 0 500n {vdd})
rreset reset_source rst_n 100
vstart start_source 0 {vdd}
rstart start_source start 100
vcomp comp_source 0 {vdd}
rcomp_high comp_source comp_high 100
rcomp_low 0 comp_low 100

xhigh clk rst_n 0 start 0 comp_high sample_high track_high
+ hcode9 hcode8 hcode7 hcode6 hcode5 hcode4 hcode3 hcode2 hcode1 hcode0
+ hdata9 hdata8 hdata7 hdata6 hdata5 hdata4 hdata3 hdata2 hdata1 hdata0
+ hdone vdd 0 imasar_sar
xlow clk rst_n 0 start 0 comp_low sample_low track_low
+ lcode9 lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0
+ ldata9 ldata8 ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0
+ ldone vdd 0 imasar_sar

.control
set num_threads=1
save hdone ldone hdata9 hdata8 hdata7 hdata6 hdata5 hdata4 hdata3 hdata2 hdata1 hdata0
+ ldata9 ldata8 ldata7 ldata6 ldata5 ldata4 ldata3 ldata2 ldata1 ldata0
tran 2n 4.6u

* the 16th rising edge after release is at 4375 ns, so data is read at 4500 ns
let missing_measures = 0
let t_high = -1
let t_low = -1
meas tran t_high when v(hdone)=0.9 rise=1
meas tran t_low when v(ldone)=0.9 rise=1
let done_edge_high = floor((t_high - 375e-9) / 250e-9)
let done_edge_low = floor((t_low - 375e-9) / 250e-9)

let code_high = 0
let code_low = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let level_high = -1
  let level_low = -1
  meas tran level_high find v(hdata$bit) at=4.5u
  meas tran level_low find v(ldata$bit) at=4.5u
  let missing_measures = missing_measures + (level_high lt -0.5) + (level_low lt -0.5)
  let code_high = code_high + weight * (level_high gt 0.9)
  let code_low = code_low + weight * (level_low gt 0.9)
  let weight = weight / 2
end

echo "code_high = $&code_high"
echo "code_low = $&code_low"
echo "done_edge_high = $&done_edge_high"
echo "done_edge_low = $&done_edge_low"
echo "missing_measures = $&missing_measures"
.endc
.end
