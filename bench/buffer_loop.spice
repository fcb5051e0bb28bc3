citep vbias buffer loop gain, broken between the buffer output and the core at rest
.include harness.spice

xdut trig en sel1 sel0 iref out vcc vdd vddh vss vtap vtap vbias_drv vbias citep_die

* middlebrook's voltage and current injection at the break
vinject vbias_drv vbias dc 0 ac 0
iinject 0 vbias dc 0 ac 0

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
alter vinject ac = 1
alter iinject ac = 0
ac dec 40 1k 100g
let voltage_ratio = -v(vbias_drv)/v(vbias)

alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1k 100g
let current_ratio = -i(vinject)/(i(vinject) + 1)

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
