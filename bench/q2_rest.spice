citep q2 rest current, coil current and q2 damping resistance at one select
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap vtap vbias_drv vbias citep_die

* the buffer's current reaches the core through vlink, and the second point opens rlink
vlink vbias_drv vbias_link dc 0
rlink vbias_link vbias 1m
iforce 0 vbias dc 0

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
* at rest, enabled, trigger at 0 v
op
let iq2 = i(vlink)
* the coil carries its current from vcc down into vout
let il = -@l.xdut.xtank.l1[i]
let iq2_ma = iq2*1e3
let il_ma = il*1e3
let iq1_ma = iq2_ma + il_ma
echo "iq2_ma = $&iq2_ma"
echo "iq1_ma = $&iq1_ma"
echo "il_ma = $&il_ma"
set iq2_value = $&iq2

* q2's resistance at its rest current: enable low, buffer off the pin, current forced 2 % apart
alterparam en_start=0
alterparam en_level=0
reset
alter rlink 1g
alter iforce dc = $iq2_value
op
let vbe_low = v(vbias) - v(xdut.vout)
set vbe_low_value = $&vbe_low
alter iforce dc = $iq2_value*1.02
op
let vbe_high = v(vbias) - v(xdut.vout)
let q2_r_ohm = (vbe_high - $vbe_low_value)/(0.02*$iq2_value)
echo "q2_r_ohm = $&q2_r_ohm"
.endc
.end
