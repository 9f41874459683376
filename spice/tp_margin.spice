.subckt tp_margin vss enrol margin_a margin_b itune ina inb

* enable foot
* on, it drops microvolts at the margin current
xfoot s0 enrol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* margin mirror, series units of the tune diode
* 10 nA/um at the diode, gm/id 24, nfet_01v8 L 4 table
* the kit's models make a stack of these units about 18% stronger than its count (own sweep, 20 units
* give 0.0585 to 0.061 of the tune current), so 24 units are used for a twentieth at every corner
* every unit is its own instance, so that each draws its own mismatch
xu1 s1 itune s0 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu2 s2 itune s1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu3 s3 itune s2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu4 s4 itune s3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu5 s5 itune s4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu6 s6 itune s5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu7 s7 itune s6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu8 s8 itune s7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu9 s9 itune s8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu10 s10 itune s9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu11 s11 itune s10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu12 s12 itune s11 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu13 s13 itune s12 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu14 s14 itune s13 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu15 s15 itune s14 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu16 s16 itune s15 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu17 s17 itune s16 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu18 s18 itune s17 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu19 s19 itune s18 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu20 s20 itune s19 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu21 s21 itune s20 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu22 s22 itune s21 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu23 s23 itune s22 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xu24 sink itune s23 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* keeper, two diodes from enrol into the shared drain
* it carries the mirror current while neither switch is on, so the stack stays saturated. without it
* the stack collapses, and the charge it draws from an input when a switch closes leaves 12% of the
* step after 19 us at tt. with a switch on it sits a diode drop short of conducting (under 0.1 pA)
* it is fed from enrol, which is high exactly while it must conduct, so the leaf needs no supply pin
xkeep1 enrol enrol keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xkeep2 keep keep sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* steering switches, matched
* 1.2 nA/um, gm/id 25, nfet_01v8 L 0.5 table: in weak inversion they are cascodes, and their own
* mismatch hardly moves the current
* l 0.5 from an own sweep at ff, 70 C, 1.95 V: 2.4 pA of channel leakage off against 6.1 pA at l 0.15,
* beside 2 pA of drain junction. w 0.42 keeps the gate near 1.8 fF, whose charge lands on an input
xswa ina margin_a sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xswb inb margin_b sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends tp_margin
