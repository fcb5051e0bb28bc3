citep vcc pin current with enable low, which must stay a draw from the supply
.include harness.spice

.param en_start=0 en_level=0

xdut trig en sel1 sel0 iref out vcc vdd vddh vss citep

vvcc vcc_ext 0 dc {vcc}
vvdd vdd_ext 0 dc {vdd}
vvddh vddh_ext 0 dc {vddh}

.control
op
let vcc_draw_ma = -i(vvcc)*1e3
echo "vcc_draw_ma = $&vcc_draw_ma"
.endc
.end
