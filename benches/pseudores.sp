pseudo-resistor pair alone, saturation current at every tune code and small-signal resistance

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
itune_load vdda itune_load dc 10n

* saturation, both inputs held 0.3 V above ground, tune code stepped by the control block
vsata ina_sat 0 dc 0.3
vsatb inb_sat 0 dc 0.3
vsat_tune0 sat_tune0_src 0 0
vsat_tune1 sat_tune1_src 0 0
rsat_tune0 sat_tune0_src sat_tune0 1k
rsat_tune1 sat_tune1_src sat_tune1 1k
xsat vdda 0 en eq sat_tune0 sat_tune1 itune_sat ina_sat inb_sat tp_pseudores
.csparam supply = {vdd}

* resistance, each input loaded as by a cell, ina stepped from 10 nA to 11 nA on the same copy,
* so that the copies' mismatch stays out of it
.param step=0
iloada ina_load 0 dc {10n + step}
iloadb inb_load 0 dc 10n
xload vdda 0 en eq tune0 tune1 itune_load ina_load inb_load tp_pseudores

.control
save ina_load vsata#branch vsatb#branch

* each code must saturate at its own count of 10 nA units, the lesser input counting
* each operating point makes a new plot, so results cross as variables
set worst = 0
let code = 0
while code < 4
  let low_bit = code - 2*floor(code/2)
  let high_bit = floor(code/2)
  alter vsat_tune0 dc = $&low_bit*supply
  alter vsat_tune1 dc = $&high_bit*supply
  op
  let sat = min(vsata#branch, vsatb#branch)
  let units = 4 + low_bit + 2*high_bit
  let error = abs(sat/(units*10e-9) - 1)
  if error > $worst
    set worst = $&error
  end
  if code = 0
    let sat_na = sat*1e9
    let ratio = sat/10e-9
    echo "saturation_na = $&sat_na"
    echo "saturation_ratio = $&ratio"
  end
  let code = code + 1
end
echo "code_error = $worst"

* resistance at code 00
alter vsat_tune0 dc = 0
alter vsat_tune1 dc = 0
op
let low = v(ina_load)
set low = $&low
alterparam step = 1n
reset
op
let r = ($low - v(ina_load))/1e-9/1e6
echo "resistance_mohm = $&r"
.endc

.end
