citep peak at the highest select over the lowest, each from its own operating point
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(trig_src)

alterparam sel=0
reset
* the step is capped at 0.5 ps because a 1 ps cap read the peak 4 % low against a 0.05 ps run
tran 0.5p 3.6n
wrdata select0.txt v(out) v(trig_src)

alterparam sel=3
reset
tran 0.5p 3.6n
wrdata select3.txt v(out) v(trig_src)
.endc
.end
