imasar held-charge lag: vx - vxr held against ramps of vin through the input and reset switches
.options num_threads=1 klu method=gear

vvdd vdd 0 {vdd}
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
* msb, which reaches pm only in the hold, sits at each sampling's own level, so that vx comes back near
* vcom as at a decision, and steps down by 20 mV from 200 ns to 450 ns into the hold, so that the held
* charge's step gives the array's weight there, whatever the input switch does
vmsb msb 0 pwl(0 0.1
+ 0.700u 0.1 0.701u 0.08 0.950u 0.08 0.951u 0.1
+ 1.500u 0.1 1.501u 0.08 1.750u 0.08 1.751u 0.1
+ 1.820u 0.1 1.821u 0.45
+ 2.300u 0.45 2.301u 0.43 2.550u 0.43 2.551u 0.45
+ 3.100u 0.45 3.101u 0.43 3.350u 0.43 3.351u 0.45
+ 3.420u 0.45 3.421u 0.75
+ 3.900u 0.75 3.901u 0.73 4.150u 0.73 4.151u 0.75
+ 4.700u 0.75 4.701u 0.73 4.950u 0.73 4.951u 0.75
+ 5.020u 0.75 5.021u 0.98
+ 5.500u 0.98 5.501u 0.96 5.750u 0.96 5.751u 0.98
+ 6.300u 0.98 6.301u 0.96 6.550u 0.96 6.551u 0.98
+ 6.620u 0.98 6.621u 1.4
+ 7.100u 1.4 7.101u 1.38 7.350u 1.38 7.351u 1.4
+ 7.900u 1.4 7.901u 1.38 8.150u 1.38 8.151u 1.4
+ )
vlsb lsb 0 0

* ten samplings, 0.3 us each and 0.8 us apart: five levels, each crossed at the fall of sample rising and falling
* at 0.59 v/us, the steepest slope of a full-scale sine near nyquist, from 150 ns before to 30 ns after
vvin vin_src 0 pwl(0 0.0115
+ 0.35u 0.0115 0.53u 0.1177
+ 1.15u 0.1885 1.33u 0.0823
+ 1.95u 0.3615 2.13u 0.4677
+ 2.75u 0.5385 2.93u 0.4323
+ 3.55u 0.6615 3.73u 0.7677
+ 4.35u 0.8385 4.53u 0.7323
+ 5.15u 0.8915 5.33u 0.9977
+ 5.95u 1.0685 6.13u 0.9623
+ 6.75u 1.3115 6.93u 1.4177
+ 7.55u 1.4885 7.73u 1.3823
+ )
rvin vin_src vin 1k
* phases through the clock generator's output cells: boost falls at 0.5 us + n 0.8 us, smp 3 ns and cnv
* 6 ns later, and cnv falls 2 ns ahead of the others. rst holds vx and vxr for the first 3 ns of each
* sampling and hands them to boost, as the clock generator does, so boost's fall is the sampling instant.
* the clock generator's own delay chains cost six times this deck's run and set no figure here
vboost_in boost_in 0 pulse(0 {vdd} 0.202u 1n 1n 297n 0.8u)
vrst_in rst_in 0 pulse(0 {vdd} 0.202u 1n 1n 3n 0.8u)
vsmp_in smp_in 0 pulse(0 {vdd} 0.204u 1n 1n 298n 0.8u)
vcnv_off cnv_off 0 pulse(0 {vdd} 0.2u 1n 1n 305n 0.8u)
xsample boost_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xrst_b rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_4
xrst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
xboost_b boost_in 0 0 vdd vdd boost_b sky130_fd_sc_hd__inv_4
xboost boost_b 0 0 vdd vdd boost sky130_fd_sc_hd__inv_4
xsmp_b smp_in 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_4
xsmp smp_b 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4
xcnv cnv_off 0 0 vdd vdd cnv sky130_fd_sc_hd__inv_4
xcnv_b cnv 0 0 vdd vdd cnv_b sky130_fd_sc_hd__inv_4
xsw vin msb lsb 0 vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn 0 vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f

.control
set num_threads=1
save vin_src sample boost vx vxr pm msb
tran 2n 8.2u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata lag.txt v(vin_src) v(sample) v(boost) v(vx) v(vxr) v(pm) v(msb)
.endc
.end
