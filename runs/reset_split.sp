reset injection by switch: vxr - vx after the sampling instant, one sampling network for each case
.options num_threads=1

vvdd vdd 0 {vdd}

.subckt sampling_copy rst_in boost_in vdd cdec=1a
vvin vin_src 0 0.656982
rvin vin_src vin 1k
vmsb msb 0 0.656982
vlsb lsb 0 0
vvcom vcom_src 0 {vcom}
rvcom vcom_src vcom 1k
cdec vcom 0 {cdec}
xrst_b rst_in 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_4
xrst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
xboost_b boost_in 0 0 vdd vdd boost_b sky130_fd_sc_hd__inv_4
xboost boost_b 0 0 vdd vdd boost sky130_fd_sc_hd__inv_4
xsmp_b smp_in 0 0 vdd vdd smp_b sky130_fd_sc_hd__inv_4
xsmp smp_b 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4
xcnv_b cnv_in 0 0 vdd vdd cnv_b sky130_fd_sc_hd__inv_4
xcnv cnv_b 0 0 vdd vdd cnv sky130_fd_sc_hd__inv_4
vsmp_in smp_in 0 pwl(0 0 22n 0 23n {vdd} 102n {vdd} 103n 0)
vcnv_in cnv_in 0 pwl(0 {vdd} 21n {vdd} 22n 0 105n 0 106n {vdd})
xsw vin msb lsb 0 vcom pm pl vx vxr rst rst_b boost boost_b smp smp_b cnv cnv_b vdd 0 imasar_switches
xcap pm pl 0 vx vxr 0 imasar_cap_array
cwpm pm 0 5f
cwpl pl 0 5f
cwvx vx 0 5f
cwvxr vxr 0 5f
xpre vxr vx pp pn vdd 0 imasar_preamp
cpp pp 0 10f
cpn pn 0 10f
.ends sampling_copy

* phases: boost from 20 ns to 100 ns, smp from 22 ns to 102 ns, cnv from 105 ns, and rst until 100 ns,
* until 70 ns, or never
vboost boost_in 0 pwl(0 0 20n 0 21n {vdd} 100n {vdd} 101n 0)
vrst rst_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vrst_early rst_early_in 0 pwl(0 {vdd} 70n {vdd} 71n 0)
voff off 0 0

* cases
* both: transmission gates and bootstrapped pair open together
* gate: transmission gates alone
* boot: bootstrapped pair alone, as when the gates open early
* boot_vcom: as boot, with the 1 kohm vcom node on 4 pf and not only on the switches' own decoupling
xboth rst_in boost_in vdd sampling_copy
xgate rst_in off vdd sampling_copy
xboot rst_early_in boost_in vdd sampling_copy
xboot_vcom rst_early_in boost_in vdd sampling_copy cdec=4p

.control
set num_threads=1
tran 0.1n 400n
let d_both = (v(xboth.vxr) - v(xboth.vx)) * 1e3
meas tran inj_both_mv find d_both at=390n
let d_gate = (v(xgate.vxr) - v(xgate.vx)) * 1e3
meas tran inj_gate_mv find d_gate at=390n
let d_boot = (v(xboot.vxr) - v(xboot.vx)) * 1e3
meas tran inj_boot_mv find d_boot at=390n
let d_boot_vcom = (v(xboot_vcom.vxr) - v(xboot_vcom.vx)) * 1e3
meas tran inj_boot_vcom_mv find d_boot_vcom at=390n
rusage all
.endc
.end
