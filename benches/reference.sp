reference alone with the macro's loads: start-up after a supply ramp and after en, settled outputs

* supply ramps from 0 in 10 us with en tied high, en is low from 30 us to 40 us
vdd vdda 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0 40u 0 40.001u {vdd})
ren en_src en 1k

xref vdda 0 en icell_in itune_in iota_in tp_reference

* icell into the array replica, eight cascode diodes over eight diodes like ma
* 120 fF on the cascode level and 60 fF on vbias estimate the selected row's lines and the drivers
vicell icell_in icell 0
xcascode icell icell vbias 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=8
xreplica vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8
ccascode icell 0 120f
cvbias vbias 0 60f

* itune into the pseudo-resistors' tune diode, with the gates of its seven units and the margin copy
vitune itune_in itune 0
xtune itune itune 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xtunegates vdda itune 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=8

* iota into the ota's bias diode, with the gates of its four w 10 and two w 5 mirror devices
viota iota_in iota 0
xotabias iota iota 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xotagates vdda iota 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=4
xotahalves vdda iota 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=2

.control
save vicell#branch vitune#branch viota#branch
option method=gear
tran 5n 60u 0 10n

let ia = vicell#branch

* settled values, late in each window
meas tran ifin_ramp avg ia from=27u to=29.9u
meas tran ifin_en avg ia from=57u to=59.9u
meas tran itune_fin avg vitune#branch from=57u to=59.9u
meas tran iota_fin avg viota#branch from=57u to=59.9u

* last time outside 2% of the settled value, from the end of the ramp and from the en edge
let out_ramp = (abs(ia/ifin_ramp - 1) gt 0.02) * (time gt 10u) * (time lt 30u)
let out_en = (abs(ia/ifin_en - 1) gt 0.02) * (time gt 40u)
let t_ramp = vecmax(time*out_ramp) - 10u
let t_en = vecmax(time*out_en) - 40u
if t_ramp lt 0
  let t_ramp = 0
end

* a reference stuck at zero current gives no settled value
if ifin_ramp lt 1n or ifin_en lt 1n
  let t_ramp = 1m
  let t_en = 1m
end

let startup_us = t_en*1e6
let startup_ramp_us = t_ramp*1e6
let icell_na = ifin_en*1e9
let itune_na = itune_fin*1e9
let iota_na = iota_fin*1e9
print startup_us startup_ramp_us icell_na itune_na iota_na
.endc

.end
