cells of the full array, two rows of sixteen

* supply and controls
vdd vdda 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
veq eq_drive 0 0
req eq_drive eq 1k
vtune tune_drive 0 {vdd}
rtune0 tune_drive tune0 1k
rtune1 tune_drive tune1 1k

* row selects
vrow0 row_drive0 0 0
rrow0 row_drive0 row_sel0 1k
vrow1 row_drive1 0 0
rrow1 row_drive1 row_sel1 1k
vrow2 row_drive2 0 0
rrow2 row_drive2 row_sel2 1k
vrow3 row_drive3 0 0
rrow3 row_drive3 row_sel3 1k
vrow4 row_drive4 0 0
rrow4 row_drive4 row_sel4 1k
vrow5 row_drive5 0 0
rrow5 row_drive5 row_sel5 1k
vrow6 row_drive6 0 0
rrow6 row_drive6 row_sel6 1k
vrow7 row_drive7 0 0
rrow7 row_drive7 row_sel7 1k
vrow8 row_drive8 0 0
rrow8 row_drive8 row_sel8 1k
vrow9 row_drive9 0 0
rrow9 row_drive9 row_sel9 1k
vrow10 row_drive10 0 0
rrow10 row_drive10 row_sel10 1k
vrow11 row_drive11 0 0
rrow11 row_drive11 row_sel11 1k
vrow12 row_drive12 0 0
rrow12 row_drive12 row_sel12 1k
vrow13 row_drive13 0 0
rrow13 row_drive13 row_sel13 1k
vrow14 row_drive14 0 0
rrow14 row_drive14 row_sel14 1k
vrow15 row_drive15 0 0
rrow15 row_drive15 row_sel15 1k

* column selects, active low
vcol0 col_drive0 0 {vdd}
rcol0 col_drive0 col_sel_n0 1k
vcol1 col_drive1 0 {vdd}
rcol1 col_drive1 col_sel_n1 1k
vcol2 col_drive2 0 {vdd}
rcol2 col_drive2 col_sel_n2 1k
vcol3 col_drive3 0 {vdd}
rcol3 col_drive3 col_sel_n3 1k
vcol4 col_drive4 0 {vdd}
rcol4 col_drive4 col_sel_n4 1k
vcol5 col_drive5 0 {vdd}
rcol5 col_drive5 col_sel_n5 1k
vcol6 col_drive6 0 {vdd}
rcol6 col_drive6 col_sel_n6 1k
vcol7 col_drive7 0 {vdd}
rcol7 col_drive7 col_sel_n7 1k
vcol8 col_drive8 0 {vdd}
rcol8 col_drive8 col_sel_n8 1k
vcol9 col_drive9 0 {vdd}
rcol9 col_drive9 col_sel_n9 1k
vcol10 col_drive10 0 {vdd}
rcol10 col_drive10 col_sel_n10 1k
vcol11 col_drive11 0 {vdd}
rcol11 col_drive11 col_sel_n11 1k
vcol12 col_drive12 0 {vdd}
rcol12 col_drive12 col_sel_n12 1k
vcol13 col_drive13 0 {vdd}
rcol13 col_drive13 col_sel_n13 1k
vcol14 col_drive14 0 {vdd}
rcol14 col_drive14 col_sel_n14 1k
vcol15 col_drive15 0 {vdd}
rcol15 col_drive15 col_sel_n15 1k

* reference, with a diode in place of the amplifier tail
xref vdda 0 en icell itune iota tp_reference
xiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* array and pseudo-resistors
xdut vdda 0 en icell row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 col_sel_n0 col_sel_n1 col_sel_n2 col_sel_n3 col_sel_n4 col_sel_n5 col_sel_n6 col_sel_n7 col_sel_n8 col_sel_n9 col_sel_n10 col_sel_n11 col_sel_n12 col_sel_n13 col_sel_n14 col_sel_n15 outa outb tp_array
xload vdda 0 en eq tune0 tune1 itune loada loadb tp_pseudores

* zero-volt probes carry the selected cell's branches with the leakage of the column's other
* cells, since an extracted tile's devices carry no schematic names
vprobea loada outa 0
vprobeb loadb outb 0

.control
* a transient fallback would hide an operating point that did not converge
optran 1 1 1 0 1u 0

let supply = 0
let sumsq = 0
let lnsq = 0
let count = 0
let lowcells = 0
let dropmax = 0
op
let supply = v(vdda)
destroy all

* alter touches only the select sources, so every point sees the same mismatch sample
foreach r 3 12
  alter vrow{$r} dc = $&supply
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vcol{$c} dc = 0
    op
    let ia = i(vprobea)
    let ib = i(vprobeb)
    if ia + ib < 2n
      let lowcells = lowcells + 1
    else
      let sumsq = sumsq + (ia - ib)^2
      let lnsq = lnsq + ln(ia / ib)^2
    end
    let count = count + 1
    let drop = v(vdda) - min(v(outa), v(outb))
    if drop > dropmax
      let dropmax = drop
    end
    destroy all
    alter vcol{$c} dc = $&supply
  end
  alter vrow{$r} dc = 0
end

* no figure when a selected cell carries no current
if lowcells = 0
  let rms = 1e9 * sqrt(sumsq / count)
  let lnrms = sqrt(lnsq / count)
  let dropmv = 1e3 * dropmax
  echo "delta_i_rms_na = $&rms"
  echo "ln_ratio_rms = $&lnrms"
  echo "drop_max_mv = $&dropmv"
else
  echo "selected cells without current: $&lowcells"
end
.endc

.end
