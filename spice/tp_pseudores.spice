.subckt tp_pseudores vdda vss en eq tune0 tune1 itune ina inb

* enable and equalise inverters
xenp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xeqp eqb eq vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xeqn eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* shared supply switch
xsw top enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* tune current, 10 nA diode and unit mirrors
* 10 nA/um, gm/id 24, nfet_01v8 L 4 table
xdiode itune itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xoff itune enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xu1 u1 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu2 u2 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu3 u3 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu4 u4 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu5 u5 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu6 u6 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu7 u7 itune vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* four fixed units and 1 + 2 switched, so code 00 saturates at four times the cell current
* the fixed units pass through en switches so that every unit sees the same drain voltage
xs1 vg en u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs2 vg en u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs3 vg en u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs4 vg en u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs5 vg tune0 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs6 vg tune1 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs7 vg tune1 u7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* replica string, diode at the tune current
* w/l 0.5/75, pfet_01v8_lvt sweep
xr1 r1 vg top vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xr2 r2 vg r1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xr3 r3 vg r2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xr4 r4 vg r3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xr5 vg vg r4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* vg is held at vss while powered down, so the strings wake conducting and the replica
* charges vg from below with its full overdrive instead of the tune current slewing it down
xgate vg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* pseudo-resistors, triode copies of the replica
* r = vov/(2 itune) over the tune codes
xa1 a1 vg top vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xa2 a2 vg a1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xa3 a3 vg a2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xa4 a4 vg a3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xa5 ina vg a4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xb1 b1 vg top vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xb2 b2 vg b1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xb3 b3 vg b2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xb4 b4 vg b3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xb5 inb vg b4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* input capacitors, 200 fF
* about a third of the input capacitance, the rest being the column, the channels and the ota input
xca ina vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb inb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* equalise switches
* l 0.5, because at l 0.15 they leak tenths of a nanoampere into the inputs when hot
xeqa ina eqb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xeqb inb eqb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xeqab ina eqb inb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends tp_pseudores
