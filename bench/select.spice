citep peak at the highest select over the lowest, each from its own operating point
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

* a tight truncation-error control with a 1 ps cap reads the peak about 1.5 % below a run
* capped at 0.1 ps, at a fifth of its cost
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(trig_src)

* two warm-up periods and three measured for each select
alterparam sel=0
reset
* an operating point of its own first: the transient's own one fails at ss_cold, where the first
* newton step gives the npn13G2 thermal nodes nan, and it then starts from this solution
op
tran 1p 5.6n
wrdata select0.txt v(out) v(trig_src)

alterparam sel=3
reset
op
tran 1p 5.6n
wrdata select3.txt v(out) v(trig_src)
.endc
.end
