row driver alone: on resistance of a selected driver's switches, leakage of a deselected driver from vbias and vcas

.csparam supply = {vccd}

vdd vdda 0 {vdd}

* controls at the logic supply through 1 kohm
ven en_src 0 {vccd}
ren en_src en 1k
vrow_on row_on_src 0 {vccd}
rrow_on row_on_src row_on 1k
vrow_off row_off_src 0 0
rrow_off row_off_src row_off 1k

* bias levels from a replica like the array's: 80 nA into eight cascode units over eight entropy units
iref vdda cas_ref 80n
xrepc cas_ref cas_ref bias_ref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xrepb bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.45 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1

* both drivers see those levels through buffers, so the test currents leave the replica alone
ebias bias_buf 0 bias_ref 0 1
ecas cas_buf 0 cas_ref 0 1

* selected driver, its lines held 10 mV under vbias and vcas
vbias_on bias_buf vbias_on 0
vcas_on cas_buf vcas_on 0
erb rb_ref 0 bias_ref 0 1
ers rs_ref 0 cas_ref 0 1
vrb rb_ref rb_on 10m
vrs rs_ref rs_on 10m
xon vdda 0 en row_on vbias_on vcas_on rb_on rs_on tp_rowbias

* deselected driver, its lines left to its own pull-downs and loaded as by 16 cells
vbias_off bias_buf vbias_off 0
vcas_off cas_buf vcas_off 0
xoff vdda 0 en row_off vbias_off vcas_off rb_off rs_off tp_rowbias
crb rb_off 0 100f
crs rs_off 0 100f

.control
save bias_ref cas_ref rb_off rs_off vbias_on#branch vcas_on#branch vbias_off#branch vcas_off#branch

* the leakage is picoamperes, the order of the default abstol, and the default gmin alone would
* carry half a picoampere across each reverse-biased junction
option abstol=1e-16 gmin=1e-18
op

let vbias_mv = v(bias_ref)*1e3
let vcas_mv = v(cas_ref)*1e3
echo "vbias_mv = $&vbias_mv"
echo "vcas_mv = $&vcas_mv"

let rb_kohm = 10m/abs(vbias_on#branch)/1e3
let rs_kohm = 10m/abs(vcas_on#branch)/1e3
let on_kohm = max(rb_kohm, rs_kohm)
echo "rb_kohm = $&rb_kohm"
echo "rs_kohm = $&rs_kohm"
echo "on_kohm = $&on_kohm"

let leak_bias_pa = abs(vbias_off#branch)*1e12
let leak_cas_pa = abs(vcas_off#branch)*1e12
let leak_pa = max(leak_bias_pa, leak_cas_pa)
echo "leak_bias_pa = $&leak_bias_pa"
echo "leak_cas_pa = $&leak_cas_pa"
echo "leak_pa = $&leak_pa"

let held_mv = max(abs(v(rb_off)), abs(v(rs_off)))*1e3
echo "held_mv = $&held_mv"
.endc

.end
