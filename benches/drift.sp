readout offset drift from 27 C to the corner's temperature, same mismatch sample

vdd vdda 0 {vdd}

* powered, eq released, latch in precharge, tune code 11
ven en_src 0 {vdd}
ren en_src en 1k
vtune tune_src 0 {vdd}
rtune0 tune_src tune0 1k
rtune1 tune_src tune1 1k
veq eq_src 0 0
req eq_src eq 1k
vclk clk_src 0 0
rclk clk_src clk 1k

* bias, with the array replica as the icell load
xref vdda 0 en icell itune iota tp_reference
xreplica icell icell 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1

* selected cells, 10 nA plus and minus half the step
* 3 gohm output resistance and 100 fF of column line are estimates
.param di=0
ia ina 0 {10n + di/2}
ib inb 0 {10n - di/2}
ra ina 0 3g
rb inb 0 3g
ca ina 0 100f
cb inb 0 100f

xpr vdda 0 en eq tune0 tune1 itune ina inb tp_pseudores
xota vdda 0 en iota inb ina outp outn tp_ota
xlatch vdda 0 clk outp outn q qb tp_latch

.control
* the offset is the input step that nulls the ota output, from two operating points a temperature
* the ota is linear over 0.5 nA, and the latch offset divided by the ota gain is left out
let step = 0.5e-9

* the corner's own temperature first, then 27 C
* values are kept in variables, because each operating point makes a new plot
alterparam di = 0
reset
op
let v0 = v(outp) - v(outn)
set v0 = $&v0
alterparam di = $&step
reset
op
let v1 = v(outp) - v(outn)
let offset_hot_na = -$v0/(v1 - $v0)*step*1e9
set offset_hot_na = $&offset_hot_na

alterparam di = 0
reset
option temp = 27
op
let v0 = v(outp) - v(outn)
set v0 = $&v0
alterparam di = $&step
reset
option temp = 27
op
let v1 = v(outp) - v(outn)
let offset_27_na = -$v0/(v1 - $v0)*step*1e9

let drift_na = $offset_hot_na - offset_27_na
echo "offset_27_na = $&offset_27_na"
echo "offset_hot_na = $offset_hot_na"
echo "drift_na = $&drift_na"
.endc

.end
