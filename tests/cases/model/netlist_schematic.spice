* a corner netlist in the schematic's form
.subckt tp_cell bla blb rb rs vss
xma na rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45
xmb nb rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45
xmsa bla rs na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xmsb blb rs nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends tp_cell
.subckt tp_reference vdda vss en icell itune iota
xtune1 itune pgate tune_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=2
xtune2 tune_mid pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2
.ends tp_reference
