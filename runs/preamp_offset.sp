preamp input offset: the differential input that nulls its outputs, both inputs near vcom
* run with mismatch samples; the comparator's random offset is mostly this and the latch's
.options num_threads=1

vdd vdd 0 {vdd}
vcm cm 0 {vcom}
vdiff inn cm 0
xpre cm inn outp outn 0 vdd 0 imasar_preamp

.control
dc vdiff -2m 2m 2m
let out = v(outp) - v(outn)
let gain = (out[2] - out[0]) / 4m
* the input that nulls the outputs is -out / gain at vdiff = 0, whatever the sign of the gain
let offset_mv = -out[1] / gain * 1e3
print gain offset_mv
.endc
.end
