.subckt tp_cell bla blb rb rs vss

* entropy pair, 24 nA/um at gm/id 23 (nfet_01v8 L 0.5 table)
* L 0.45 puts sigma ln(ia/ib) near 0.59, against 0.54 at L 0.5
xma na rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmb nb rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* select and cascode pair, 10 nA/um at gm/id 24 (nfet_01v8 L 0.5 table)
xmsa bla rs na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmsb blb rs nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends tp_cell
