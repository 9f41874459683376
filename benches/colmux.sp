column multiplexer alone: on resistance of a selected pair, leakage of a deselected pair into outa and outb

vdd vdda 0 {vdd}

* selects at the logic supply through 1 kohm, active low
vsel_on sel_on_src 0 0
rsel_on sel_on_src sel_on 1k
vsel_off sel_off_src 0 {vccd}
rsel_off sel_off_src sel_off 1k

* selected pair at the lower end of the readout's input range, 200 mV under vdda, where it
* conducts least; its column lines 10 mV under the outputs
vout_on out_on 0 {vdd - 0.2}
vbla out_on bla_on 10m
vblb out_on blb_on 10m
xon vdda sel_on bla_on blb_on out_on out_on tp_colmux

* deselected pairs at both ends of the input range, their column lines pulled to vss by their
* own row's cells
vout_high out_high 0 {vdd - 0.02}
vout_low out_low 0 {vdd - 0.2}
vsense_high_a out_high outa_high 0
vsense_high_b out_high outb_high 0
vsense_low_a out_low outa_low 0
vsense_low_b out_low outb_low 0
xhigh vdda sel_off 0 0 outa_high outb_high tp_colmux
xlow vdda sel_off 0 0 outa_low outb_low tp_colmux

.control
save vbla#branch vblb#branch vsense_high_a#branch vsense_high_b#branch vsense_low_a#branch vsense_low_b#branch

* the leakage is femtoamperes, far under the default abstol, and the default gmin alone would
* carry a picoampere across each reverse-biased junction
option abstol=1e-16 gmin=1e-18
op

let ra_kohm = 10m/abs(vbla#branch)/1e3
let rb_kohm = 10m/abs(vblb#branch)/1e3
let on_kohm = max(ra_kohm, rb_kohm)
echo "ra_kohm = $&ra_kohm"
echo "rb_kohm = $&rb_kohm"
echo "on_kohm = $&on_kohm"

let leak_high = max(abs(vsense_high_a#branch), abs(vsense_high_b#branch))
let leak_low = max(abs(vsense_low_a#branch), abs(vsense_low_b#branch))
let leak_pa = max(leak_high, leak_low)*1e12
echo "leak_pa = $&leak_pa"
.endc

.end
