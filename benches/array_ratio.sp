imasar capacitor array LSB weight against 1/32 of the MSB weight
.options num_threads=1

vcom com 0 {vcom}

* pm stepped, then pl, pr at vrefl
* the 1 tohm dc paths hold vx and vxr for .op and move them by under 1e-9 of a step in 40 ns
vpm pm 0 pwl(0 0 10n 0 11n 1)
vpl pl 0 pwl(0 0 25n 0 26n 1)
xarray pm pl 0 vx vxr 0 imasar_cap_array
rvx vx com 1e12
rvxr vxr com 1e12

.control
set num_threads=1
save vx vxr pm pl
tran 1n 40n

* file for array_ratio.py
set wr_vecnames
set numdgt=15
wrdata array_transfer.txt v(vx) v(vxr) v(pm) v(pl)
.endc
.end
