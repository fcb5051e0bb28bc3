* citep top level, hand-written
* the leaf cells come from the xschem schematics, the tank and coupler from tank_coupler.spice

* every block, with the two bias links left open so that a testbench can probe or break them:
* vtap_gen to vtap_buf (the replica's node, fed by the generator, to the buffer's reference) and
* vbias_drv to vbias (buffer to core)
.subckt citep_die trig en sel1 sel0 iref out vcc vdd vddh vss vtap_gen vtap_buf vbias_drv vbias

xrx trig en ok ib_rx cut hold vdd vss trigger_rx
* the coil's cold end and the core's supply are one metal net
xcore cut hold vhi vmid itail vq3 vbias vout vcc vcc vdd vss vtap_gen nlqsi_core
xmir iref vhi vmid itail vq3 ib_rx ib_gen vddh vss vdd bias_mirror
xgen sel1 sel0 vcc ib_gen vbias ok vtap_gen ib_buf vdd vddh vss vbias_gen
xbuf vtap_buf vbias_drv vbias ib_buf vddh vss vbias_buffer
xtank vout vcc out vss tank_coupler

.ends citep_die

.subckt citep trig en sel1 sel0 iref out vcc vdd vddh vss
xdie trig en sel1 sel0 iref out vcc vdd vddh vss vtap vtap vbias vbias citep_die
.ends citep
