imasar plate settling after an msb tap step
.options num_threads=1

* one msb path converting with vx floating, lsb plate at vrefl
.subckt msb_path sel2 sel1 sel0 rst rst_b pm t18 t19 t20 t21 vdd vcom
vrefh refh 0 {vrefh}
rrefh refh t32 1
rrefl t0 0 1
xstring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 imasar_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 sel2 sel1 sel0 msb vdd 0 imasar_tap_tree
xswitches vin msb t0 t0 vcom pm pl vx vxr rst rst_b 0 vdd 0 vdd vdd 0 vdd 0 imasar_switches
xarray pm pl t0 vx vxr 0 imasar_cap_array
rin vin 0 1k
* preamp gate and wiring estimate
cvx vx 0 15f
cvxr vxr 0 15f
.ends msb_path

* supplies
vdd vdd 0 {vdd}
vcom vcom_source 0 {vcom}
rcom vcom_source vcom 1k

* reset released at 0.5 us, then the fine select steps at 1 us from tap 16 to taps 18 to 21
vrst rst 0 pwl(0 {vdd} 500n {vdd} 501n 0)
vrst_b rst_b 0 pwl(0 0 500n 0 501n {vdd})
vhigh high 0 pwl(0 0 1u 0 1.001u {vdd})
vlow low 0 0

x18 low high low rst rst_b pm18 t18 n19 n20 n21 vdd vcom msb_path
x19 low high high rst rst_b pm19 n18 t19 n20 n21 vdd vcom msb_path
x20 high low low rst rst_b pm20 n18 n19 t20 n21 vdd vcom msb_path
x21 high low high rst rst_b pm21 n18 n19 n20 t21 vdd vcom msb_path

.control
save pm18 t18 pm19 t19 pm20 t20 pm21 t21
tran 1n 1.4u
let lsb = 1.5/1024
let worst_error = 0
let worst_tau = 0
foreach tap 18 19 20 21
  let err = abs(v(pm$tap) - v(t$tap))
  meas tran e$tap find err at=1.2u
  meas tran ta$tap when err=10m fall=1 td=1u
  meas tran tb$tap when err=1m fall=1 td=1u
  let e = e$tap / lsb
  let tau = (tb$tap - ta$tap) / ln(10) * 1e9
  echo plate_error_lsb_tap$tap = $&e
  echo plate_tau_ns_tap$tap = $&tau
  if e > worst_error
    let worst_error = e
  end
  if tau > worst_tau
    let worst_tau = tau
  end
end
echo plate_error_lsb = $&worst_error
echo plate_tau_ns = $&worst_tau
.endc
.end
