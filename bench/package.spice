* bond wires, package and pads of the supplies and the trigger
* every bench reaches the die through this fixture

.subckt package vcc_ext vdd_ext vddh_ext trig_ext vcc vdd vddh vss trig

* supply wires, 1 nH and 0.1 ohm each, pad capacitance at the die
lvcc vcc_ext vcc_w 1n
rvcc vcc_w vcc 0.1
cvcc vcc vss 150f
lvdd vdd_ext vdd_w 1n
rvdd vdd_w vdd 0.1
cvdd vdd vss 150f
lvddh vddh_ext vddh_w 1n
rvddh vddh_w vddh 0.1
cvddh vddh vss 150f

* ground, four wires in parallel
lvss 0 vss_w 0.25n
rvss vss_w vss 0.025

* trigger, same wire behind the 50 ohm source
ltrig trig_ext trig_w 1n
rtrig trig_w trig 0.1
ctrig trig vss 150f

.ends package
