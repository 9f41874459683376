.subckt tp_colmux vdda col_sel_n bla blb outa outb

* unselected column lines fall to vss, so an off device holds the whole supply
* L 0.5 keeps that leakage near 3 fA at ff_hot
xpa outa col_sel_n bla vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpb outb col_sel_n blb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends tp_colmux
