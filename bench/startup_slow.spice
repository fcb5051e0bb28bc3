citep start-up with vcc and vdd up first and vddh ramping slowly, at the lowest trigger rate
.include harness.spice

.param ftrig=100meg tramp=10n tbias=20n tslow=300n

* vddh passes the 1.3 to 2.2 v window about 100 ns after power-up, later than a fixed delay
* sized for the 100 ns start-up would wait

* enable strapped to vdd
.param en_start=0 ten=1p en_edge={tramp}

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 pwl(0 0 {tramp} {vcc})
vvdd vdd_ext 0 pwl(0 0 {tramp} {vdd})
vvddh vddh_ext 0 pwl(0 0 {tbias} 0 {tbias+tslow} {vddh})

.control
save v(out) v(vss)
tran 20p 350n 0 50p
let load = v(out) - v(vss)
meas tran out_peak_v max load from=300n
let out_peak_mv = out_peak_v*1e3
echo "out_peak_mv = $&out_peak_mv"
.endc

.include ../build/bench/vce_probes.spice
.end
