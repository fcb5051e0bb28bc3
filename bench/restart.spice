citep first pulses after the operating point and after a 10 ns pause of the trigger
.include harness.spice

* twelve periods, 10 ns at 0 v (one period of the slowest stated trigger), twelve periods
.param tpause=12n tresume=22n

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

* a starting guess at the typical rest point: without it the transient's operating point at some
* corners and selects sends the npn13G2 thermal nodes to nan in its first newton step
.nodeset v(xdut.xdie.vout)=0.97 v(xdut.vbias)=1.86 v(xdut.vtap)=1.86 v(xdut.xdie.xcore.base_q1)=1.36
+ v(xdut.xdie.xcore.tail)=0.42 v(xdut.xdie.vhi)=1.40 v(xdut.xdie.vmid)=1.10 v(xdut.xdie.itail)=0.35
+ v(xdut.xdie.vq3)=0.72


vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

* a 5 ps cap over the whole run, pauses included, reads the first and the settled pulses at the
* same step
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vss) v(trig_src)
* an operating point of its own first: the transient's own one fails at ss_cold, where the first
* newton step gives the npn13G2 thermal nodes nan, and it then starts from this solution
op
tran 1p 34.6n 0 5p
wrdata restart.txt v(out) v(vss) v(trig_src)
.endc
.end
