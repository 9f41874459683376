margin mirror alone at the readout inputs: margin current, off-switch leakage and input settling

.include $ROOT/spice/tp_reference.spice

.param tune0=0 tune1=0
.csparam supply = {vccd}

vdd vdda 0 {vdd}

* controls at the logic supply through 1 kohm, equalise released at 1 us
ven en_src 0 {vccd}
ren en_src en 1k
veq eq_src 0 pwl(0 {vccd} 1u {vccd} 1.001u 0)
req eq_src eq 1k
vtune0 tune0_src 0 {tune0*vccd}
rtune0 tune0_src tune0 1k
vtune1 tune1_src 0 {tune1*vccd}
rtune1 tune1_src tune1 1k

* enrolment controls, dc values for the operating points
* in the transient enrol rises with en, as the sequencer raises them, margin_a at 20 us and
* margin_b takes over at 100 us
* the first margin read comes 20 us after enrol, while the long mirror stack is still settling
venrol enrol_src 0 dc 0 pwl(0 0 1n 0 1.001n {vccd})
renrol enrol_src enrol 1k
vmargin_a margin_a_src 0 dc 0 pwl(0 0 20u 0 20.001u {vccd} 100u {vccd} 100.001u 0)
rmargin_a margin_a_src margin_a 1k
vmargin_b margin_b_src 0 dc 0 pwl(0 0 100u 0 100.001u {vccd})
rmargin_b margin_b_src margin_b 1k

* bias, with the array replica on icell and the ota's bias diode on iota
xref vdda 0 en icell itune_out iota tp_reference
xreplica icell icell 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xotabias iota iota 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
vtune_out itune_out itune 0

* selected cells, 10 nA each
* 3 gohm output resistance and 100 fF of column line are estimates
ia ina 0 10n
ib inb 0 10n
ra ina 0 3g
rb inb 0 3g
ca ina 0 100f
cb inb 0 100f

xpr vdda 0 en eq tune0 tune1 itune ina inb tp_pseudores
vsense_a ina ina_margin 0
vsense_b inb inb_margin 0
xmargin vdda 0 enrol margin_a margin_b itune ina_margin inb_margin tp_margin

.control
save ina inb vsense_a#branch vsense_b#branch vtune_out#branch

* the leakage is a few picoamperes, the order of the default abstol
option abstol=1e-15

* off switches, enrol high and then low
alter venrol dc = $&supply
op
let leak_enrolled = max(abs(vsense_a#branch), abs(vsense_b#branch))
set leak_enrolled = $&leak_enrolled
alter venrol dc = 0
op
let leak = max($leak_enrolled, max(abs(vsense_a#branch), abs(vsense_b#branch)))*1e12
echo "leak_pa = $&leak"

* margin current sunk from ina, then from inb
alter venrol dc = $&supply
alter vmargin_a dc = $&supply
op
let margin = vsense_a#branch
set margin = $&margin
let ratio = margin/vtune_out#branch
let margin_na = margin*1e9
echo "margin_na = $&margin_na"
echo "margin_ratio = $&ratio"
alter vmargin_a dc = 0
alter vmargin_b dc = $&supply
op
let mismatch = ($margin - vsense_b#branch)/$margin
echo "margin_mismatch = $&mismatch"

* settling of the input difference 19 us after each margin edge, against its value 80 us on
alter venrol dc = 0
alter vmargin_b dc = 0
option abstol=1e-12
tran 20n 180u 0 100n
let difference = v(ina) - v(inb)
meas tran idle_difference find difference at=19.99u
meas tran a_difference_19us find difference at=39u
meas tran a_difference find difference at=99.99u
meas tran b_difference_19us find difference at=119u
meas tran b_difference find difference at=180u
let step_mv = (a_difference - idle_difference)*1e3
echo "margin_step_mv = $&step_mv"
let settle_a = abs(a_difference_19us - a_difference)/abs(a_difference - idle_difference)
let settle_b = abs(b_difference_19us - b_difference)/abs(b_difference - a_difference)
let settling = max(settle_a, settle_b)
echo "settling = $&settling"
.endc

.end
