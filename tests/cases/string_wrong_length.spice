* the small string of tests/test_string_steps.py with one unit 2 um long
.subckt string_small t0 t1 t2 t3 vss
x0 t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=1
x1 t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=2
x2 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=1
.ends string_small
