citep first pulses after the operating point and after a 10 ns pause of the trigger
.include harness.spice

* twelve periods, 10 ns at 0 v (one period of the slowest stated trigger), twelve periods
.param tpause=12n tresume=22n

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

* a 2 ps cap over the whole run, pauses included, reads the first and the settled pulses at the
* same step
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(trig_src)
* an operating point of its own first: the transient's own one fails at ss_cold, where the first
* newton step gives the npn13G2 thermal nodes nan, and it then starts from this solution
op
tran 2p 34.6n
wrdata restart.txt v(out) v(trig_src)
.endc
.end
