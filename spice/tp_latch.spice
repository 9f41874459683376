.subckt tp_latch vdda vss clk inp inn q qb

* clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* input pair
* about 6 mV of offset, under 0.06 mV at the ota input
xinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xinn dn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* cross-coupled pair
xnp xp xn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnn xn xp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpp xp xn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpn xn xp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* precharge
xrp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrdp dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xrdn dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* buffers, so that the set-reset state never loads xp and xn unequally
* the static gates use l 0.5 because l 0.15 pfets leak 25 nA/um at ff and 70 C
xbp1 xpi xp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbn1 xpi xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbp2 xni xn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbn2 xni xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbp3 sp xpi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbn3 sp xpi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbp4 sn xni vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbn4 sn xni vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* nand set-reset latch, q set by xp low
* the q pull-down is drawn wider so that a supply ramp leaves q low, though an operating point
* can still land on the metastable point, where both gates draw tens of microamps until the first clock
xq1 q sp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xq2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xq3 q sp sq vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xq4 sq qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xqb1 qb sn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqb2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqb3 qb sn sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xqb4 sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.ends tp_latch
