.subckt tp_reference vdda vss en icell itune iota

* enable inverter
xenp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* power-down clamps
xclampp pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xclampn ngate en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* core, 100 nA a branch
* 25 nA/um, gm/id 23.5, nfet_01v8 L 2 table
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* eight separate units of xn1 for k = 8, 3 nA/um, gm/id 25.7
xn2a pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2b pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2c pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2d pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2e pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2f pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2g pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xn2h pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* 740 kohm sets n ut ln(8) / r near 100 nA
xr1 rtop r1 vss sky130_fd_pr__res_high_po_0p35 l=92
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=92
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=92
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=92
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=92
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=92
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=92
xr8 r7 vss vss sky130_fd_pr__res_high_po_0p35 l=92

* pmos mirror, 20 nA units
* 20 nA/um, gm/id 17, pfet_01v8 L 2 table; every unit has w 1 because the width bins shift vth
xp1a ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1b ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1c ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1d ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1e ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2a pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2b pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2c pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2d pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2e pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* array replica, 80 nA
xcella icell pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcellb icell pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcellc icell pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcelld icell pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* tune, two units in series for 10 nA
xtune1 itune pgate tune_mid vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xtune2 tune_mid pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* ota bias, 500 nA
* the 25 copies share one mismatch draw, which only moves the ota tail current
xtail iota pgate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=25

* start-up
* start is precharged high while en is low and kicks pgate down until ngate conducts
xstartp start en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* lvt leakage pulls start up if the core is ever found off with en high
xstartl start vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* 55 nA at the 0.49 V core gate, nfet_01v8 L 1 table
xstartn start ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* holds start near vdda through a supply ramp with en tied high
xstartc start vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* l 4 limits the kick current
xkick pgate start kick_en vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xkicken kick_en en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends tp_reference
