tile: branch currents of one selected cell at the array's operating point, and the load a tile adds to a column line

vdd vdda 0 {vdd}
ven en_src 0 {vccd}
ren en_src en 1k

* replica fed eight cells' current, as from the reference
iref vdda ibias 80n
xreplica vdda 0 en ibias vbias tp_replica

* selected cell, its column lines held 0.1 V below the supply as the readout holds them
vbla bla 0 {vdd - 0.1}
vblb blb 0 {vdd - 0.1}
xcell bla blb vbias ibias 0 tp_cell

* unselected tile on a driven column line
vload load 0 dc {vdd - 0.1} ac 1
vother other 0 {vdd - 0.1}
xload load other 0 0 0 tp_cell

.control
save vbla#branch vblb#branch vload#branch vbias ibias
op
let ia_na = -vbla#branch*1e9
let ib_na = -vblb#branch*1e9
let delta_na = ia_na - ib_na
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
echo "delta_na = $&delta_na"

ac lin 1 1meg 1meg
let bla_ff = abs(imag(vload#branch))/(2*pi*1e6)*1e15
echo "bla_ff = $&bla_ff"
.endc

.end
