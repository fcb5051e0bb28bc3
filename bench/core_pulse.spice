citep pulse shape with the drawn core, 1 ghz trigger
.include harness.spice

* the blocks around the core, as schematics: the core's configuration judges the core alone
.include ../build/netlist/trigger_rx.spice
.include ../build/netlist/bias_mirror.spice
.include ../build/netlist/vbias_gen.spice
.include ../build/netlist/vbias_buffer.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

* a starting guess at the typical rest point: without it the transient's operating point at some
* corners and selects sends the npn13G2 thermal nodes to nan in its first newton step
.nodeset v(xdut.xdie.vout)=0.97 v(xdut.vbias)=1.86 v(xdut.vtap)=1.86 v(xdut.xdie.xcore.base_q1)=1.36
+ v(xdut.xdie.xcore.tail)=0.42 v(xdut.xdie.vhi)=1.40 v(xdut.xdie.vmid)=1.10 v(xdut.xdie.itail)=0.35
+ v(xdut.xdie.vq3)=0.72


vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

* a tight truncation-error control with a 1 ps cap reads the peak about 1.5 % below a run
* capped at 0.1 ps, at a fifth of its cost
.option trtol=1

* the train settles over its first 8 ns at a 10 ps cap, and a breakpoint every picosecond from
* 9.9 ns on caps the step at 1 ps over the measured periods
vtick tick 0 pulse(0 1 9.9n 1p 1p 0 2p)
rtick tick 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vss) v(trig_src)
* two warm-up periods, three measured, and the lobe that ends the last one's ringing
* an operating point of its own first, as in pulse.spice: the transient's own one fails at ss_cold
op
tran 1p 14.6n 0 10p
wrdata pulse.txt v(out) v(vss) v(trig_src)
.endc
.end
