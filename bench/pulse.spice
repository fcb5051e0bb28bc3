citep pulse shape and supply power, 1 ghz trigger
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(trig_src) v(vcc_ext) v(vdd_ext) v(vddh_ext) i(vvcc) i(vvdd) i(vvddh)
* the step is capped at 0.5 ps because a 1 ps cap read the peak 4 % low against a 0.05 ps run
tran 0.5p 4.6n

* power over the last three whole periods
let supply = -(v(vcc_ext)*i(vvcc) + v(vdd_ext)*i(vvdd) + v(vddh_ext)*i(vvddh))
meas tran power_w avg supply from=1.5n to=4.5n
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

wrdata pulse.txt v(out) v(trig_src)
.endc
.end
