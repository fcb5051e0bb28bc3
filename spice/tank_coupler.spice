* tank coil (coupler primary) and coupler secondary, lumped
* l1 40 pH and l2 37 pH with k = 0.45, each coil at q = 20 at 100 GHz as a series resistor
* 10 pH of return path from the coil's vcc end to the core's local decoupling

.subckt tank_coupler vout vcc_coil out vss
.param f_q=100e9 q_coil=20
.param l_pri=40p l_sec=37p k_cpl=0.45 l_ret=10p

* primary
l1 vout pri_a {l_pri}
r1 pri_a pri_b {2*3.14159265*f_q*l_pri/q_coil}
lret pri_b vcc_coil {l_ret}

* secondary, cold end on vss
l2 out sec_a {l_sec}
r2 sec_a vss {2*3.14159265*f_q*l_sec/q_coil}

k12 l1 l2 {k_cpl}

.ends tank_coupler
