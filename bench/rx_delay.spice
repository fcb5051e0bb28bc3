trigger_rx delay from the trigger's falling zero crossing to cut, against vdd

.include bench/package.spice

* supplies and trigger through the package, trigger from a 50 ohm source of 1.0 Vpp emf
.param dvdd=0
vvcc vcc_ext 0 {vcc}
vvdd vdd_ext 0 {vdd+dvdd}
vvddh vddh_ext 0 {vddh}
vtrig src 0 sin(0 0.5 1g 0 0 0)
rtrig src trig_ext 50
xpkg vcc_ext vdd_ext vddh_ext trig_ext vcc vdd vddh vss trig package

* static controls, the bias_mirror current and the block under test
ven en_src 0 {vdd+dvdd}
ren en_src en 1k
rok vdd ok 1k
iib ib_rx vss 20u
xrx trig en ok ib_rx cut hold vdd vss trigger_rx

* stand-in for the core's last driver, and the core's load on hold
xldn drv cut vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xldp drv cut vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
cdrv drv vss 20f
chold hold vss 10f

* The slope is a difference of about 1 ps over 40 mV, so the time step follows a
* tighter truncation error than the default.
.option trtol=1

* Each supply point starts from its own operating point and runs 30 periods, three
* coupling time constants, before the delay is taken in the last period.
.control
set num_threads=1
save v(src) v(cut) v(vdd_ext)

alterparam dvdd=-0.02
reset
tran 20p 30.2n
let half_lo = v(vdd_ext)[0]/2
meas tran t_lo trig v(src) val=0 fall=30 targ v(cut) val=half_lo rise=30
set t_lo = $&t_lo

alterparam dvdd=0.02
reset
tran 20p 30.2n
let half_hi = v(vdd_ext)[0]/2
meas tran t_hi trig v(src) val=0 fall=30 targ v(cut) val=half_hi rise=30
set t_hi = $&t_hi

alterparam dvdd=0
reset
tran 20p 30.2n
let half_nom = v(vdd_ext)[0]/2
meas tran t_nom trig v(src) val=0 fall=30 targ v(cut) val=half_nom rise=30

let delay_ps = t_nom*1e12
let slope_ps_per_mv = ($t_hi - $t_lo)*1e12/40
let step_up_ps = ($t_hi - t_nom)*1e12
let step_down_ps = (t_nom - $t_lo)*1e12
echo "delay_ps = $&delay_ps"
echo "slope_ps_per_mv = $&slope_ps_per_mv"
echo "step_up_ps = $&step_up_ps"
echo "step_down_ps = $&step_down_ps"
.endc

.end
