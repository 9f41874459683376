* a corner netlist in the form that Magic's extraction gives, devices renumbered
.subckt tp_cell bla blb rb rs vss
X0 na rs bla vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.5
X1 vss rb nb vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.45
X2 blb rs nb vss sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.5
X3 na rb vss vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.45
Cw0 bla blb 1e-16
.ends tp_cell
.subckt tp_reference vdda vss en icell itune iota
X7 tune_mid pgate vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X8 tune_mid pgate itune vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
.ends tp_reference
