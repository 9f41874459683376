replica: bias and cascode levels from eight cells' current, and their hold with en low

vdd vdda 0 {vdd}
ven en_src 0 {vccd}
ren en_src en 1k

* the reference's cell current, left flowing with en low to load the pull-downs
iref vdda ibias 80n
xreplica vdda 0 en ibias vbias tp_replica

.control
save vbias ibias
op
let vbias_v = v(vbias)
let vcas_v = v(ibias)
echo "vbias_v = $&vbias_v"
echo "vcas_v = $&vcas_v"

alter ven dc = 0
op
let held_mv = max(v(vbias), v(ibias))*1e3
echo "held_mv = $&held_mv"
.endc

.end
