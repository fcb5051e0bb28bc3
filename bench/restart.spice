citep first pulses after the operating point and after a 10 ns pause of the trigger
.include harness.spice

* four periods, 10 ns at 0 v (one period of the slowest stated trigger), four periods
.param tpause=4n tresume=14n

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
* an operating point of its own first: the transient's own one fails at ss_cold, where the first
* newton step gives the npn13G2 thermal nodes nan, and it then starts from this solution
op
tran 1p 18.6n
wrdata restart.txt v(out) v(trig_src)
.endc
.end
