citep pulse shape at the lowest stated trigger rate, 100 mhz sine
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

* a starting guess at the typical rest point: without it the transient's operating point at some
* corners and selects sends the npn13G2 thermal nodes to nan in its first newton step
.nodeset v(xdut.xdie.vout)=0.97 v(xdut.vbias)=1.86 v(xdut.vtap)=1.86 v(xdut.xdie.xcore.base_q1)=1.36
+ v(xdut.xdie.xcore.tail)=0.42 v(xdut.xdie.vhi)=1.40 v(xdut.xdie.vmid)=1.10 v(xdut.xdie.itail)=0.35
+ v(xdut.xdie.vq3)=0.72


vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vss) v(trig_src)
alterparam ftrig=100meg
reset
op
* falls at 5, 15, 25, 35 and 45 ns, the last one only ends the fourth one's ringing
tran 1p 45.3n
wrdata pulse.txt v(out) v(vss) v(trig_src)
.endc
.end
