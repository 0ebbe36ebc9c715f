deep n-well to substrate junction in reverse, kit diode alone
.options num_threads=1
.param area_um2=80 perim_um=36 vreverse={2*vdd}

* anode on the substrate
vsubstrate substrate 0 0
vdeep deep 0 dc {vreverse} ac 1
xjunction substrate deep sky130_fd_pr__model__parasitic__diode_ps2dn area={area_um2} perim={perim_um}

.control
set num_threads=1
op
let op_reverse_pa = i(vsubstrate)*1e12
print op_reverse_pa
tran 1n 1u
meas tran tran_reverse_a find i(vsubstrate) at=1u
let tran_reverse_pa = tran_reverse_a*1e12
print tran_reverse_pa
ac lin 1 1meg 1meg
let junction_ff = abs(imag(i(vdeep)))/(2*pi*1e6)*1e15
print junction_ff
.endc
.end
