citep replica current loop gain, broken at the gate of the feed device in the generator
.include harness.spice

* measure.loop_break moves xmfeed's gate to set_gate_load and joins it to set_gate through vbreak
xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap vtap vbias vbias citep_die

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
alter @v.xdut.xgen.vbreak[acmag] = 1
ac dec 40 1k 10g
let voltage_ratio = -v(xdut.xgen.set_gate)/v(xdut.xgen.set_gate_load)

alter @v.xdut.xgen.vbreak[acmag] = 0
alter @i.xdut.xgen.ibreak[acmag] = 1
ac dec 40 1k 10g
let current_ratio = -i(v.xdut.xgen.vbreak)/(i(v.xdut.xgen.vbreak) + 1)

let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz/1e6
let dc_gain_db = loop_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
