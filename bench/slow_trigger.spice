citep pulse shape at the lowest stated trigger rate, 100 mhz sine
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(trig_src)
alterparam ftrig=100meg
reset
op
* falls at 5, 15, 25 and 35 ns, the last one only ends the third one's ringing
tran 1p 35.3n
wrdata pulse.txt v(out) v(trig_src)
.endc
.end
