trigger_rx with the trigger stopped and en high, hit by a 20 mV step on vdd

.include bench/package.spice

* the trigger source is held at 0 V, vdd steps up by 20 mV in 50 ps at 2 ns
vvcc vcc_ext 0 {vcc}
vvdd vdd_ext 0 pwl(0 {vdd} 2n {vdd} 2.05n {vdd+0.02})
vvddh vddh_ext 0 {vddh}
vtrig src 0 0
rtrig src trig_ext 50
xpkg vcc_ext vdd_ext vddh_ext trig_ext vcc vdd vddh vss trig package

ven en_src 0 {vdd}
ren en_src en 1k
rok vdd ok 1k
iib ib_rx vss 20u
xrx trig en ok ib_rx cut hold vdd vss trigger_rx

xldn drv cut vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xldp drv cut vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
cdrv drv vss 20f
chold hold vss 10f

* edges are counted as changes of the sampled logic level of cut, so a run without
* any edge needs no measurement that could fail
.control
set num_threads=1
save v(cut) v(vdd_ext)
tran 20p 30n
let half = v(vdd_ext)[0]/2
let level = v(cut) gt half
let points = length(level)
let later = level[1,points-1]
let earlier = level[0,points-2]
let false_edges = mean(abs(later - earlier))*(points - 1)
let cut_max_mv = vecmax(v(cut))*1000
echo "false_edges = $&false_edges"
echo "cut_max_mv = $&cut_max_mv"
.endc

.end
