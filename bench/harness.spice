* testbench surroundings of the die: package, trigger source, pins and load
* the deck adds the supply sources at vcc_ext, vdd_ext and vddh_ext and the die itself

.include ../spice/citep.spice
.include ../spice/tank_coupler.spice
.include package.spice

.param ftrig=1g trig_emf=1.0 sel=3
.param en_start=1 en_level=1 ten=1 en_edge=50p

xpkg vcc_ext vdd_ext vddh_ext trig_ext vcc vdd vddh vss trig package

* trigger, 1.0 vpp emf behind 50 ohm, falling through 0 v at (k + 0.5) / ftrig
* the gate holds it at 0 v from tpause to tresume, both zero crossings
.param tpause=1 tresume=2
vgate trig_gate 0 pwl(0 1 {tpause} 1 {tpause+1p} 0 {tresume} 0 {tresume+1p} 1)
btrig trig_src 0 v = {trig_emf/2}*sin(2*pi*{ftrig}*time)*v(trig_gate)
rtrig trig_src trig_ext 50

* static pins through 1 kohm
ven en_src 0 pwl(0 {en_start*vdd} {ten} {en_start*vdd} {ten+en_edge} {en_level*vdd})
ren en_src en 1k
vsel1 sel1_src 0 dc {vdd*floor(sel/2)}
rsel1 sel1_src sel1 1k
vsel0 sel0_src 0 dc {vdd*(sel-2*floor(sel/2))}
rsel0 sel0_src sel0 1k

* reference current from the bias supply
iiref vddh_ext iref dc {iref}

* load at the coupler secondary
rload out vss 50
