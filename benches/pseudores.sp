pseudo-resistor pair alone, saturation current and small-signal resistance

vdd vdda 0 {vdd}

* controls through 1 kohm, enabled, equalise released, tune code 00
ven en_src 0 {vdd}
ren en_src en 1k
veq eq_src 0 0
req eq_src eq 1k
vtune tune_src 0 0
rtune0 tune_src tune0 1k
rtune1 tune_src tune1 1k

* each copy takes 10 nA in place of the reference's itune mirror output
itune_sat vdda itune_sat dc 10n
itune_low vdda itune_low dc 10n
itune_high vdda itune_high dc 10n

* saturation, both inputs held 0.3 V above ground
vsata ina_sat 0 dc 0.3
vsatb inb_sat 0 dc 0.3
xsat vdda 0 en eq tune0 tune1 itune_sat ina_sat inb_sat tp_pseudores

* resistance, each input loaded as by a cell with 10 nA, and ina of a second copy with 11 nA
iloada_low ina_low 0 dc 10n
iloadb_low inb_low 0 dc 10n
xlow vdda 0 en eq tune0 tune1 itune_low ina_low inb_low tp_pseudores
iloada_high ina_high 0 dc 11n
iloadb_high inb_high 0 dc 10n
xhigh vdda 0 en eq tune0 tune1 itune_high ina_high inb_high tp_pseudores

.control
save ina_low ina_high vsata#branch vsatb#branch
op
let ia = vsata#branch
let ib = vsatb#branch
let sat = ia
if ib < ia
  let sat = ib
end
let sat_na = sat*1e9
let ratio = sat/10e-9
echo "saturation_na = $&sat_na"
echo "saturation_ratio = $&ratio"
let r = (v(ina_low) - v(ina_high))/1e-9/1e6
echo "resistance_mohm = $&r"
.endc

.end
