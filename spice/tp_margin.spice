.subckt tp_margin vdda vss enrol margin_a margin_b itune ina inb

* enable foot
* on, it drops well under a millivolt at the 30 nA of the copy and the local diode
xfoot s0 enrol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* copy of the tune unit, the only load that the leaf puts on the tune diode
* 24 mirror gates on the tune diode itself made its node about four times slower to charge at wake,
* and bit 0 of a plain read was latched before the pseudo-resistors had their tune current
xcopy pcopy itune s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* pmos mirror, one in and two out, so that 20 nA charges the mirror gates when enrol rises
* 1.25 nA/um, gm/id 18, pfet_01v8 L 2 table; w 8 for a threshold spread a third of a w 1 unit's
xpin pcopy pcopy vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpout1 mgate pcopy vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xpout2 mgate pcopy vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* local diode, ten units of the tune diode in parallel at 2 nA each
* 2 nA/um, gm/id 25, nfet_01v8 L 4 table
xdiode1 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode2 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode3 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode4 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode5 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode6 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode7 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode8 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode9 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdiode10 mgate mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* mirror gates held at vss while enrol is low, so that every margin read starts the stack from
* the same state; left floating, the inner nodes of a 24-unit stack sat up to 0.17 V high
xinvp enrol_n enrol vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn enrol_n enrol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xclamp mgate enrol_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* margin mirror, five series units against the ten parallel ones at twice the tune unit, a
* twenty-fifth by count, which the kit's models make about a twentieth, because they make a stack
* stronger than its count
* a stack of 24 units (l 96 um in all) took 40 to 60 us to carry its current after enrol rose at
* ss_cold, because its channel charges through its own length, so the stack is short
* every unit is its own instance, so that each draws its own mismatch
xu1 s1 mgate s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu2 s2 mgate s1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu3 s3 mgate s2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu4 s4 mgate s3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu5 sink mgate s4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* keeper, two diodes from enrol into the shared drain
* it carries the mirror current while neither switch is on, so the stack stays saturated and draws
* no charge from an input when a switch closes. with a switch on it sits a diode drop short of
* conducting. it is fed from enrol, which is high exactly while it must conduct
xkeep1 enrol enrol keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xkeep2 keep keep sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* steering switches, matched
* 1.2 nA/um, gm/id 25, nfet_01v8 L 0.5 table: in weak inversion they are cascodes, and their own
* mismatch hardly moves the current
* l 0.5 from a sweep at ff, 70 C, 1.95 V: 2.4 pA of channel leakage off against 6.1 pA at l 0.15,
* beside 2 pA of drain junction. w 0.42 keeps the gate near 1.8 fF, whose charge lands on an input
xswa ina margin_a sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xswb inb margin_b sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends tp_margin
