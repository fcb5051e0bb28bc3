citep q2 rest current, coil current and q2 damping resistance at one select
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap_gen vtap_buf vbias_drv vbias citep_die

* the buffer's current reaches the core through vlink, and voffset moves its reference
voffset vtap_buf vtap_gen dc 0
vlink vbias_drv vbias dc 0

* a starting guess at the typical rest point: without it the operating point at some corners and
* selects sends the npn13G2 thermal nodes to nan in its first newton step
.nodeset v(xdut.vout)=0.966 v(vbias)=1.855 v(vtap_gen)=1.855 v(xdut.xcore.base_q1)=1.353
+ v(xdut.xcore.tail)=0.415 v(xdut.vhi)=1.40 v(xdut.vmid)=1.10 v(xdut.itail)=0.35 v(xdut.vq3)=0.722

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

* q2's resistance at its rest current, from vbe at the rest current and 2 % above it
* the buffer's reference is swept so that the whole circuit stays in its own operating point.
* forcing the current with the buffer opened left points that did not converge.
let ihigh = 1.02*$iq2_value
set ihigh_value = $&ihigh
dc voffset -0.5m 3.01m 0.1m
let vbe = v(vbias) - v(xdut.vout)
let iq2 = i(vlink)
meas dc vbe_rest find vbe when iq2=$iq2_value
meas dc vbe_high find vbe when iq2=$ihigh_value
let q2_r_ohm = (vbe_high - vbe_rest)/(0.02*$iq2_value)
echo "q2_r_ohm = $&q2_r_ohm"
.endc
.end
