isolated p-well to deep n-well junction in reverse, kit diode alone
.options num_threads=1
.param area_um2=48 perim_um=28 vreverse={vdd}

* anode on the p-well
vwell well 0 0
vdeep deep 0 dc {vreverse} ac 1
xjunction well deep sky130_fd_pr__model__parasitic__diode_pw2dn area={area_um2} perim={perim_um}

.control
set num_threads=1
op
let op_reverse_pa = i(vwell)*1e12
print op_reverse_pa
tran 1n 1u
meas tran tran_reverse_a find i(vwell) at=1u
let tran_reverse_pa = tran_reverse_a*1e12
print tran_reverse_pa
ac lin 1 1meg 1meg
let junction_ff = abs(imag(i(vdeep)))/(2*pi*1e6)*1e15
print junction_ff
.endc
.end
