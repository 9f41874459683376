array: analog supply current of the array powered down, and the whole load of one column line

* supply and control levels
vdd vdda 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* en low, every row and column deselected; en, row 0 and column 0 have their own sources for the read
ven en_src 0 0
ren en_src en 1k
vrow0 row0_src 0 0
rrow0 row0_src row_sel0 1k
rrow1 low row_sel1 1k
rrow2 low row_sel2 1k
rrow3 low row_sel3 1k
rrow4 low row_sel4 1k
rrow5 low row_sel5 1k
rrow6 low row_sel6 1k
rrow7 low row_sel7 1k
rrow8 low row_sel8 1k
rrow9 low row_sel9 1k
rrow10 low row_sel10 1k
rrow11 low row_sel11 1k
rrow12 low row_sel12 1k
rrow13 low row_sel13 1k
rrow14 low row_sel14 1k
rrow15 low row_sel15 1k
vcol0 col0_src 0 {vdd}
rcol0 col0_src col_sel_n0 1k
rcol1 high col_sel_n1 1k
rcol2 high col_sel_n2 1k
rcol3 high col_sel_n3 1k
rcol4 high col_sel_n4 1k
rcol5 high col_sel_n5 1k
rcol6 high col_sel_n6 1k
rcol7 high col_sel_n7 1k
rcol8 high col_sel_n8 1k
rcol9 high col_sel_n9 1k
rcol10 high col_sel_n10 1k
rcol11 high col_sel_n11 1k
rcol12 high col_sel_n12 1k
rcol13 high col_sel_n13 1k
rcol14 high col_sel_n14 1k
rcol15 high col_sel_n15 1k

* the reference's cell current, off with en low
iref vdda ibias 0

* readout inputs held 0.1 V under the supply from vdda itself, so that the current of the off
* multiplexer, which then holds the whole supply, is counted in i(vdd)
vouta vdda outa 0.1
voutb vdda outb 0.1

.csparam supply = {vdd}

xdut vdda 0 en ibias row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ col_sel_n0 col_sel_n1 col_sel_n2 col_sel_n3 col_sel_n4 col_sel_n5 col_sel_n6 col_sel_n7 col_sel_n8 col_sel_n9 col_sel_n10 col_sel_n11 col_sel_n12 col_sel_n13 col_sel_n14 col_sel_n15 outa outb tp_array

* ac probe on the column line bla of column 0
iprobe 0 xdut.bla0 dc 0 ac 1

.control
save i(vdd) xdut.bla0

* klu solves the extracted array's operating points in seconds, where the default solver takes minutes
option klu

* nothing in the array holds a state, so the idle current is taken from an operating point
op
let ivdda_na = -i(vdd)*1e9
echo "ivdda_na = $&ivdda_na"

* column 0 read from row 0, the line's capacitance from the multiplexer to the last tile
alter ven dc = $&supply
alter vrow0 dc = $&supply
alter vcol0 dc = 0
alter iref dc = 80n
op
let bla_v = v(xdut.bla0)
echo "bla_v = $&bla_v"
ac lin 1 1meg 1meg
let admittance = 1/v(xdut.bla0)
let bla_ff = imag(admittance)/(2*pi*1e6)*1e15
echo "bla_ff = $&bla_ff"
.endc

.end
