* three one-unit segments for tests/test_string_steps.py, with a shorted dummy
.subckt string_small t0 t1 t2 t3 vss
x0 t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=1
x1 t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=1
x2 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=1
x3 vss vss vss sky130_fd_pr__res_high_po_5p73 l=1
c0 t0 vss 1e-15
.ends string_small
