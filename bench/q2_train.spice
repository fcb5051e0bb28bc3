citep q2 current on a settled 1 ghz trigger train against its rest current
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap vtap vbias_drv vbias citep_die

* the buffer's current reaches the core through vlink
vlink vbias_drv vbias dc 0

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.option trtol=1

.control
* at rest, trigger at 0 v
op
let iq2_rest_ma = i(vlink)*1e3
echo "iq2_rest_ma = $&iq2_rest_ma"
set iq2_rest_value = $&iq2_rest_ma

* the buffer's mean current over the last two of 20 periods. q2 follows vout through the
* decoupling within about 70 ps, so this mean is q2's current at each cut.
save i(vlink)
tran 1p 20n 0 5p
meas tran iq2_train avg i(vlink) from=18n to=20n
let iq2_train_ma = iq2_train*1e3
echo "iq2_train_ma = $&iq2_train_ma"
let q2_drift_pct = 100*(iq2_train_ma/$iq2_rest_value - 1)
echo "q2_drift_pct = $&q2_drift_pct"
.endc
.end
