* a corner netlist whose reference drives itune with no pfet
.subckt tp_cell bla blb rb rs vss
xma na rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45
xmb nb rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45
xmsa bla rs na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xmsb blb rs nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends tp_cell
.subckt tp_reference vdda vss en icell itune iota
.ends tp_reference
