citep with the trigger stopped and a 20 mv step on vdd, expecting no pulse
.include harness.spice

.param trig_emf=0 vstep=20m tstep=3n

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 pwl(0 {vdd} {tstep} {vdd} {tstep+50p} {vdd+vstep})
vvddh vddh_ext 0 dc {vddh}

.control
save v(out) v(vss)
* an operating point of its own first: the transient's own one fails at ss_cold, where the first
* newton step gives the npn13G2 thermal nodes nan, and it then starts from this solution
op
tran 5p 10n
* across the load, which returns to the die's vss
let load = v(out) - v(vss)
meas tran idle_peak_v max load from=0.5n
let idle_peak_mv = idle_peak_v*1e3
echo "idle_peak_mv = $&idle_peak_mv"
.endc
.end
