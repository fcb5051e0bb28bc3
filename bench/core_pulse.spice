citep pulse shape with the drawn core, 1 ghz trigger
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
* two warm-up periods, three measured, and the lobe that ends the last one's ringing
* an operating point of its own first, as in pulse.spice: the transient's own one fails at ss_cold
op
tran 1p 6.6n
wrdata pulse.txt v(out) v(trig_src)
.endc
.end
