feed devices: on-resistance times width at 10 mv, and off current per um
.options num_threads=1
* the control block below repeats width and drop as numbers
.param width=100 fingers=10 drop=0.01 length=0.18

vvdd vdd 0 {vdd}
vvrefh vrefh 0 {vrefh}
vlow low 0 0

* on, each drain held 10 mv from its supply; both pfet bodies on vdd, as in the cell
vp0d p0d 0 {vrefh - drop}
xp0 p0d low vrefh vdd sky130_fd_pr__pfet_01v8 w={width} l={length} nf={fingers} ad={0.145*width} as={0.145*width} pd={width + fingers*0.29} ps={width + fingers*0.29}
vp1d p1d 0 {vdd - drop}
xp1 p1d low vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length} nf={fingers} ad={0.145*width} as={0.145*width} pd={width + fingers*0.29} ps={width + fingers*0.29}
vnd nd 0 {drop}
xn nd vdd low low sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers} ad={0.145*width} as={0.145*width} pd={width + fingers*0.29} ps={width + fingers*0.29}

* off: the feed not chosen has vdd - vrefh across it, the footer in power-down the whole supply
vp0off p0off 0 {vdd}
xp0off p0off vdd vrefh vdd sky130_fd_pr__pfet_01v8 w={width} l={length} nf={fingers} ad={0.145*width} as={0.145*width} pd={width + fingers*0.29} ps={width + fingers*0.29}
vp1off p1off 0 {vrefh}
xp1off p1off vdd vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length} nf={fingers} ad={0.145*width} as={0.145*width} pd={width + fingers*0.29} ps={width + fingers*0.29}
vnoff noff 0 {vdd}
xnoff noff low low low sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers} ad={0.145*width} as={0.145*width} pd={width + fingers*0.29} ps={width + fingers*0.29}

.control
op
let ron_w_p0 = 0.01 / abs(i(vp0d)) * 100
let ron_w_p1 = 0.01 / abs(i(vp1d)) * 100
let ron_w_n = 0.01 / abs(i(vnd)) * 100
let off_na_um_p0 = abs(i(vp0off)) / 100 * 1e9
let off_na_um_p1 = abs(i(vp1off)) / 100 * 1e9
let off_na_um_n = abs(i(vnoff)) / 100 * 1e9
echo "ron_w_p0_ohm_um = $&ron_w_p0"
echo "ron_w_p1_ohm_um = $&ron_w_p1"
echo "ron_w_n_ohm_um = $&ron_w_n"
echo "off_p0_na_per_um = $&off_na_um_p0"
echo "off_p1_na_per_um = $&off_na_um_p1"
echo "off_n_na_per_um = $&off_na_um_n"
.endc
.end
