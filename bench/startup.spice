citep start-up, every supply ramping in 10 ns with the trigger running
.include harness.spice

.param tramp=10n

* enable strapped to vdd, so it rises with the supply
.param en_start=0 ten=1p en_edge={tramp}

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 pwl(0 0 {tramp} {vcc})
vvdd vdd_ext 0 pwl(0 0 {tramp} {vdd})
vvddh vddh_ext 0 pwl(0 0 {tramp} {vddh})

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vss) v(trig_src)
tran 1p 130n 0 5p
wrdata startup.txt v(out) v(vss) v(trig_src)
.endc

.include ../build/bench/vce_probes.spice
.end
