citep output peak and collector-emitter voltages with 100 mhz ripple on vcc
.include harness.spice

.param ripple=25m

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc} sin({vcc} {ripple} 100meg)
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(trig_src)
* the step is capped at 0.5 ps because a 1 ps cap read the peak 4 % low against a 0.05 ps run
tran 0.5p 12n
wrdata ripple.txt v(out) v(trig_src)
.endc

.include ../build/bench/vce_probes.spice
.end
