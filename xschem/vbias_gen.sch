v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=sel1}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=sel0}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vccs}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ib_gen}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbias}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ok}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vtap}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_buf}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vddh}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {ptat core} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPTATA
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MPTATA_S lab=vddh}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MPTATA_G lab=ptat_gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MPTATA_D lab=ptat_gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MPTATA_B lab=vddh}
T {10 ua unit, l 2u for matching} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPTATB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_MPTATB_S lab=vddh}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MPTATB_G lab=ptat_gate}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_MPTATB_D lab=ptat_cascode}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_MPTATB_B lab=vddh}
T {same unit as the diode} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MCASA
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_MCASA_D lab=ptat_gate}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MCASA_G lab=ptat_cascode}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MCASA_S lab=ptat_collector}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_MCASA_B lab=vss}
T {holds qa collector near its base} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MCASB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_MCASB_D lab=ptat_cascode}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_MCASB_G lab=ptat_cascode}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_MCASB_S lab=ptat_base}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_MCASB_B lab=vss}
T {twin of the cascode} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QPTATA1
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_QPTATA1_C lab=ptat_collector}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_QPTATA1_B lab=ptat_base}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_QPTATA1_E lab=ptat_emitter}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_QPTATA1_S lab=vss}
T {nx 10, four apart for a 1:10 ratio} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 200 0 0 {name=QPTATA2
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 440 170 0 1 {name=l_QPTATA2_C lab=ptat_collector}
C {devices/lab_pin.sym} 400 200 0 0 {name=l_QPTATA2_B lab=ptat_base}
C {devices/lab_pin.sym} 440 230 0 1 {name=l_QPTATA2_E lab=ptat_emitter}
C {devices/lab_pin.sym} 440 200 0 1 {name=l_QPTATA2_S lab=vss}
T {nx 10, four apart for a 1:10 ratio} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=QPTATA3
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 860 170 0 1 {name=l_QPTATA3_C lab=ptat_collector}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_QPTATA3_B lab=ptat_base}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_QPTATA3_E lab=ptat_emitter}
C {devices/lab_pin.sym} 860 200 0 1 {name=l_QPTATA3_S lab=vss}
T {nx 10, four apart for a 1:10 ratio} 910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 200 0 0 {name=QPTATA4
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l_QPTATA4_C lab=ptat_collector}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l_QPTATA4_B lab=ptat_base}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l_QPTATA4_E lab=ptat_emitter}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l_QPTATA4_S lab=vss}
T {nx 10, four apart for a 1:10 ratio} 1330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QPTATB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_QPTATB1_C lab=ptat_base}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_QPTATB1_B lab=ptat_base}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_QPTATB1_E lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_QPTATB1_S lab=vss}
T {nx 1, four apart to average area} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 400 0 0 {name=QPTATB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 440 370 0 1 {name=l_QPTATB2_C lab=ptat_base}
C {devices/lab_pin.sym} 400 400 0 0 {name=l_QPTATB2_B lab=ptat_base}
C {devices/lab_pin.sym} 440 430 0 1 {name=l_QPTATB2_E lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l_QPTATB2_S lab=vss}
T {nx 1, four apart to average area} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=QPTATB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 860 370 0 1 {name=l_QPTATB3_C lab=ptat_base}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_QPTATB3_B lab=ptat_base}
C {devices/lab_pin.sym} 860 430 0 1 {name=l_QPTATB3_E lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l_QPTATB3_S lab=vss}
T {nx 1, four apart to average area} 910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 400 0 0 {name=QPTATB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l_QPTATB4_C lab=ptat_base}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l_QPTATB4_B lab=ptat_base}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l_QPTATB4_E lab=vss}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l_QPTATB4_S lab=vss}
T {nx 1, four apart to average area} 1330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RPTAT
w=1u
l=23.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 570 0 1 {name=l_RPTAT_P lab=ptat_emitter}
C {devices/lab_pin.sym} 0 630 0 1 {name=l_RPTAT_M lab=vss}
T {delta vbe over 6.1 k gives 10 ua} 70 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 600 0 0 {name=CWPTAT value=10f m=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_CWPTAT_P lab=ptat_gate}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_CWPTAT_M lab=vss}
T {wire load, mirror gate} 490 590 0 0 0.2 0.2 {}
T {start-up} 1840 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MSTARTLOAD
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l_MSTARTLOAD_S lab=vddh}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l_MSTARTLOAD_G lab=vss}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l_MSTARTLOAD_D lab=startup}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l_MSTARTLOAD_B lab=vddh}
T {about 2 ua pull-up} 1950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CSTART model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l_CSTART_P lab=vddh}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l_CSTART_M lab=startup}
T {fires the kick during a fast vddh ramp} 2370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 0 0 0 {name=MSTARTSENSE
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l_MSTARTSENSE_D lab=startup}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l_MSTARTSENSE_G lab=sink_gate}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l_MSTARTSENSE_S lab=vss}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l_MSTARTSENSE_B lab=vss}
T {10 ua when running, beats the pull-up} 2790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 0 0 0 {name=MSTARTKICK
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -30 0 1 {name=l_MSTARTKICK_D lab=ptat_gate}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l_MSTARTKICK_G lab=startup}
C {devices/lab_pin.sym} 3160 30 0 1 {name=l_MSTARTKICK_S lab=vss}
C {devices/lab_pin.sym} 3160 0 0 1 {name=l_MSTARTKICK_B lab=vss}
T {pulls the mirror on from zero} 3210 -10 0 0 0.2 0.2 {}
T {ptat copies} 3720 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 0 0 0 {name=MSINKCOPY
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -30 0 1 {name=l_MSINKCOPY_S lab=vddh}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l_MSINKCOPY_G lab=ptat_gate}
C {devices/lab_pin.sym} 3780 30 0 1 {name=l_MSINKCOPY_D lab=sink_gate}
C {devices/lab_pin.sym} 3780 0 0 1 {name=l_MSINKCOPY_B lab=vddh}
T {one unit for the nmos reference} 3830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 0 0 0 {name=MSINKREF
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l_MSINKREF_D lab=sink_gate}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l_MSINKREF_G lab=sink_gate}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l_MSINKREF_S lab=vss}
C {devices/lab_pin.sym} 4200 0 0 1 {name=l_MSINKREF_B lab=vss}
T {nmos reference diode at 10 ua} 4250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 0 0 0 {name=MSTRING
l=2u
w=20u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l_MSTRING_S lab=vddh}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l_MSTRING_G lab=ptat_gate}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l_MSTRING_D lab=ib_gen}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l_MSTRING_B lab=vddh}
T {5 units, ptat share of the steps} 4670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 0 0 0 {name=MREPLICA
l=2u
w=48u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5040 -30 0 1 {name=l_MREPLICA_S lab=vddh}
C {devices/lab_pin.sym} 5000 0 0 0 {name=l_MREPLICA_G lab=ptat_gate}
C {devices/lab_pin.sym} 5040 30 0 1 {name=l_MREPLICA_D lab=replica}
C {devices/lab_pin.sym} 5040 0 0 1 {name=l_MREPLICA_B lab=vddh}
T {12 units, tilts the replica with temperature} 5090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 200 0 0 {name=MBUFFER
l=2u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 170 0 1 {name=l_MBUFFER_S lab=vddh}
C {devices/lab_pin.sym} 3740 200 0 0 {name=l_MBUFFER_G lab=ptat_gate}
C {devices/lab_pin.sym} 3780 230 0 1 {name=l_MBUFFER_D lab=ib_buf}
C {devices/lab_pin.sym} 3780 200 0 1 {name=l_MBUFFER_B lab=vddh}
T {20 ua for the buffer} 3830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 200 0 0 {name=MSENSEBIAS
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 170 0 1 {name=l_MSENSEBIAS_S lab=vddh}
C {devices/lab_pin.sym} 4160 200 0 0 {name=l_MSENSEBIAS_G lab=ptat_gate}
C {devices/lab_pin.sym} 4200 230 0 1 {name=l_MSENSEBIAS_D lab=sense_bias}
C {devices/lab_pin.sym} 4200 200 0 1 {name=l_MSENSEBIAS_B lab=vddh}
T {10 ua for the detector cascode} 4250 190 0 0 0.2 0.2 {}
T {replica and tap string} 5600 -260 0 0 0.4 0.4 {}
T {ib_gen enters at the top of the string, so each step carries a flat share beside the ptat one} 5600 -220 0 0 0.25 0.25 {}
T {and follows the rppd corner in the same direction as q2's emitter drop.} 5600 -190 0 0 0.25 0.25 {}
T {qreplica is a single instance on purpose. near half of q2's current density its own emitter drop} 5600 -160 0 0 0.25 0.25 {}
T {takes up part of q2's, and a second instance would widen the corner spread of the q2 current.} 5600 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 5640 0 0 0 {name=QREPLICA
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 5660 -30 0 1 {name=l_QREPLICA_C lab=replica}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l_QREPLICA_B lab=replica}
C {devices/lab_pin.sym} 5660 30 0 1 {name=l_QREPLICA_E lab=vccs}
C {devices/lab_pin.sym} 5660 0 0 1 {name=l_QREPLICA_S lab=vss}
T {nx 1, dense so its re tracks q2} 5710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6060 0 0 0 {name=RBASE
w=20u
l=4.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 6060 -30 0 1 {name=l_RBASE_P lab=tap3}
C {devices/lab_pin.sym} 6060 30 0 1 {name=l_RBASE_M lab=replica}
T {61 ohm, sel 3 over the replica} 6130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6480 0 0 0 {name=RSTEP32
w=20u
l=5.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 6480 -30 0 1 {name=l_RSTEP32_P lab=tap2}
C {devices/lab_pin.sym} 6480 30 0 1 {name=l_RSTEP32_M lab=tap3}
T {80 ohm, sel 3 to sel 2} 6550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6900 0 0 0 {name=RSTEP21
w=20u
l=5.32u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 6900 -30 0 1 {name=l_RSTEP21_P lab=tap1}
C {devices/lab_pin.sym} 6900 30 0 1 {name=l_RSTEP21_M lab=tap2}
T {73 ohm, sel 2 to sel 1} 6970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5640 200 0 0 {name=RSTEP10
w=20u
l=4.82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 5640 170 0 1 {name=l_RSTEP10_P lab=ib_gen}
C {devices/lab_pin.sym} 5640 230 0 1 {name=l_RSTEP10_M lab=tap1}
T {66 ohm, sel 1 to sel 0} 5710 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 6060 200 0 0 {name=CWREPLICA value=10f m=1}
C {devices/lab_pin.sym} 6060 170 0 1 {name=l_CWREPLICA_P lab=replica}
C {devices/lab_pin.sym} 6060 230 0 1 {name=l_CWREPLICA_M lab=vss}
T {wire load, replica top} 6130 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 6480 200 0 0 {name=CWIBGEN value=5f m=1}
C {devices/lab_pin.sym} 6480 170 0 1 {name=l_CWIBGEN_P lab=ib_gen}
C {devices/lab_pin.sym} 6480 230 0 1 {name=l_CWIBGEN_M lab=vss}
T {wire load, tap} 6550 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 6900 200 0 0 {name=CWTAP1 value=5f m=1}
C {devices/lab_pin.sym} 6900 170 0 1 {name=l_CWTAP1_P lab=tap1}
C {devices/lab_pin.sym} 6900 230 0 1 {name=l_CWTAP1_M lab=vss}
T {wire load, tap} 6970 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5640 400 0 0 {name=CWTAP2 value=5f m=1}
C {devices/lab_pin.sym} 5640 370 0 1 {name=l_CWTAP2_P lab=tap2}
C {devices/lab_pin.sym} 5640 430 0 1 {name=l_CWTAP2_M lab=vss}
T {wire load, tap} 5710 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 6060 400 0 0 {name=CWTAP3 value=5f m=1}
C {devices/lab_pin.sym} 6060 370 0 1 {name=l_CWTAP3_P lab=tap3}
C {devices/lab_pin.sym} 6060 430 0 1 {name=l_CWTAP3_M lab=vss}
T {wire load, tap} 6130 390 0 0 0.2 0.2 {}
T {tap mux} 7480 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7520 0 0 0 {name=MPASSN0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7540 -30 0 1 {name=l_MPASSN0_D lab=ib_gen}
C {devices/lab_pin.sym} 7500 0 0 0 {name=l_MPASSN0_G lab=pick0}
C {devices/lab_pin.sym} 7540 30 0 1 {name=l_MPASSN0_S lab=vtap}
C {devices/lab_pin.sym} 7540 0 0 1 {name=l_MPASSN0_B lab=vss}
T {low enough resistance to charge the filter} 7590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7940 0 0 0 {name=MPASSP0
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7960 -30 0 1 {name=l_MPASSP0_S lab=vtap}
C {devices/lab_pin.sym} 7920 0 0 0 {name=l_MPASSP0_G lab=pick0_bar}
C {devices/lab_pin.sym} 7960 30 0 1 {name=l_MPASSP0_D lab=ib_gen}
C {devices/lab_pin.sym} 7960 0 0 1 {name=l_MPASSP0_B lab=vddh}
T {main path, tap sits near 2 v} 8010 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8360 0 0 0 {name=MPASSN1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8380 -30 0 1 {name=l_MPASSN1_D lab=tap1}
C {devices/lab_pin.sym} 8340 0 0 0 {name=l_MPASSN1_G lab=pick1}
C {devices/lab_pin.sym} 8380 30 0 1 {name=l_MPASSN1_S lab=vtap}
C {devices/lab_pin.sym} 8380 0 0 1 {name=l_MPASSN1_B lab=vss}
T {low enough resistance to charge the filter} 8430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8780 0 0 0 {name=MPASSP1
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8800 -30 0 1 {name=l_MPASSP1_S lab=vtap}
C {devices/lab_pin.sym} 8760 0 0 0 {name=l_MPASSP1_G lab=pick1_bar}
C {devices/lab_pin.sym} 8800 30 0 1 {name=l_MPASSP1_D lab=tap1}
C {devices/lab_pin.sym} 8800 0 0 1 {name=l_MPASSP1_B lab=vddh}
T {main path, tap sits near 2 v} 8850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7520 200 0 0 {name=MPASSN2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7540 170 0 1 {name=l_MPASSN2_D lab=tap2}
C {devices/lab_pin.sym} 7500 200 0 0 {name=l_MPASSN2_G lab=pick2}
C {devices/lab_pin.sym} 7540 230 0 1 {name=l_MPASSN2_S lab=vtap}
C {devices/lab_pin.sym} 7540 200 0 1 {name=l_MPASSN2_B lab=vss}
T {low enough resistance to charge the filter} 7590 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7940 200 0 0 {name=MPASSP2
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7960 170 0 1 {name=l_MPASSP2_S lab=vtap}
C {devices/lab_pin.sym} 7920 200 0 0 {name=l_MPASSP2_G lab=pick2_bar}
C {devices/lab_pin.sym} 7960 230 0 1 {name=l_MPASSP2_D lab=tap2}
C {devices/lab_pin.sym} 7960 200 0 1 {name=l_MPASSP2_B lab=vddh}
T {main path, tap sits near 2 v} 8010 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8360 200 0 0 {name=MPASSN3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8380 170 0 1 {name=l_MPASSN3_D lab=tap3}
C {devices/lab_pin.sym} 8340 200 0 0 {name=l_MPASSN3_G lab=pick3}
C {devices/lab_pin.sym} 8380 230 0 1 {name=l_MPASSN3_S lab=vtap}
C {devices/lab_pin.sym} 8380 200 0 1 {name=l_MPASSN3_B lab=vss}
T {low enough resistance to charge the filter} 8430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8780 200 0 0 {name=MPASSP3
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8800 170 0 1 {name=l_MPASSP3_S lab=vtap}
C {devices/lab_pin.sym} 8760 200 0 0 {name=l_MPASSP3_G lab=pick3_bar}
C {devices/lab_pin.sym} 8800 230 0 1 {name=l_MPASSP3_D lab=tap3}
C {devices/lab_pin.sym} 8800 200 0 1 {name=l_MPASSP3_B lab=vddh}
T {main path, tap sits near 2 v} 8850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7520 400 0 0 {name=CTAPFILTER model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7520 370 0 1 {name=l_CTAPFILTER_P lab=vtap}
C {devices/lab_pin.sym} 7520 430 0 1 {name=l_CTAPFILTER_M lab=vccs}
T {2 pf, vtap follows vcc ripple} 7590 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 7940 400 0 0 {name=CWVTAP value=20f m=1}
C {devices/lab_pin.sym} 7940 370 0 1 {name=l_CWVTAP_P lab=vtap}
C {devices/lab_pin.sym} 7940 430 0 1 {name=l_CWVTAP_M lab=vss}
T {wire load, vtap to buffer} 8010 390 0 0 0.2 0.2 {}
T {level shifters} 9360 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 0 0 0 {name=MINSEL1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9420 -30 0 1 {name=l_MINSEL1N_D lab=sel1_low_bar}
C {devices/lab_pin.sym} 9380 0 0 0 {name=l_MINSEL1N_G lab=sel1}
C {devices/lab_pin.sym} 9420 30 0 1 {name=l_MINSEL1N_S lab=vss}
C {devices/lab_pin.sym} 9420 0 0 1 {name=l_MINSEL1N_B lab=vss}
T {input inverter} 9470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9820 0 0 0 {name=MINSEL1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9840 -30 0 1 {name=l_MINSEL1P_S lab=vdd}
C {devices/lab_pin.sym} 9800 0 0 0 {name=l_MINSEL1P_G lab=sel1}
C {devices/lab_pin.sym} 9840 30 0 1 {name=l_MINSEL1P_D lab=sel1_low_bar}
C {devices/lab_pin.sym} 9840 0 0 1 {name=l_MINSEL1P_B lab=vdd}
T {input inverter} 9890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10240 0 0 0 {name=MBUFSEL1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10260 -30 0 1 {name=l_MBUFSEL1N_D lab=sel1_low}
C {devices/lab_pin.sym} 10220 0 0 0 {name=l_MBUFSEL1N_G lab=sel1_low_bar}
C {devices/lab_pin.sym} 10260 30 0 1 {name=l_MBUFSEL1N_S lab=vss}
C {devices/lab_pin.sym} 10260 0 0 1 {name=l_MBUFSEL1N_B lab=vss}
T {true phase} 10310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10660 0 0 0 {name=MBUFSEL1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10680 -30 0 1 {name=l_MBUFSEL1P_S lab=vdd}
C {devices/lab_pin.sym} 10640 0 0 0 {name=l_MBUFSEL1P_G lab=sel1_low_bar}
C {devices/lab_pin.sym} 10680 30 0 1 {name=l_MBUFSEL1P_D lab=sel1_low}
C {devices/lab_pin.sym} 10680 0 0 1 {name=l_MBUFSEL1P_B lab=vdd}
T {true phase} 10730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 200 0 0 {name=MSHIFTSEL1A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9420 170 0 1 {name=l_MSHIFTSEL1A_D lab=sel1_high_bar}
C {devices/lab_pin.sym} 9380 200 0 0 {name=l_MSHIFTSEL1A_G lab=sel1_low}
C {devices/lab_pin.sym} 9420 230 0 1 {name=l_MSHIFTSEL1A_S lab=vss}
C {devices/lab_pin.sym} 9420 200 0 1 {name=l_MSHIFTSEL1A_B lab=vss}
T {wide, wins at 1.08 v gate drive} 9470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9820 200 0 0 {name=MSHIFTSEL1B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9840 170 0 1 {name=l_MSHIFTSEL1B_D lab=sel1_high}
C {devices/lab_pin.sym} 9800 200 0 0 {name=l_MSHIFTSEL1B_G lab=sel1_low_bar}
C {devices/lab_pin.sym} 9840 230 0 1 {name=l_MSHIFTSEL1B_S lab=vss}
C {devices/lab_pin.sym} 9840 200 0 1 {name=l_MSHIFTSEL1B_B lab=vss}
T {wide, wins at 1.08 v gate drive} 9890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10240 200 0 0 {name=MLATCHSEL1A
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10260 170 0 1 {name=l_MLATCHSEL1A_S lab=vddh}
C {devices/lab_pin.sym} 10220 200 0 0 {name=l_MLATCHSEL1A_G lab=sel1_high}
C {devices/lab_pin.sym} 10260 230 0 1 {name=l_MLATCHSEL1A_D lab=sel1_high_bar}
C {devices/lab_pin.sym} 10260 200 0 1 {name=l_MLATCHSEL1A_B lab=vddh}
T {weak latch load} 10310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10660 200 0 0 {name=MLATCHSEL1B
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10680 170 0 1 {name=l_MLATCHSEL1B_S lab=vddh}
C {devices/lab_pin.sym} 10640 200 0 0 {name=l_MLATCHSEL1B_G lab=sel1_high_bar}
C {devices/lab_pin.sym} 10680 230 0 1 {name=l_MLATCHSEL1B_D lab=sel1_high}
C {devices/lab_pin.sym} 10680 200 0 1 {name=l_MLATCHSEL1B_B lab=vddh}
T {weak latch load} 10730 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 400 0 0 {name=MINSEL0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9420 370 0 1 {name=l_MINSEL0N_D lab=sel0_low_bar}
C {devices/lab_pin.sym} 9380 400 0 0 {name=l_MINSEL0N_G lab=sel0}
C {devices/lab_pin.sym} 9420 430 0 1 {name=l_MINSEL0N_S lab=vss}
C {devices/lab_pin.sym} 9420 400 0 1 {name=l_MINSEL0N_B lab=vss}
T {input inverter} 9470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9820 400 0 0 {name=MINSEL0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9840 370 0 1 {name=l_MINSEL0P_S lab=vdd}
C {devices/lab_pin.sym} 9800 400 0 0 {name=l_MINSEL0P_G lab=sel0}
C {devices/lab_pin.sym} 9840 430 0 1 {name=l_MINSEL0P_D lab=sel0_low_bar}
C {devices/lab_pin.sym} 9840 400 0 1 {name=l_MINSEL0P_B lab=vdd}
T {input inverter} 9890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10240 400 0 0 {name=MBUFSEL0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10260 370 0 1 {name=l_MBUFSEL0N_D lab=sel0_low}
C {devices/lab_pin.sym} 10220 400 0 0 {name=l_MBUFSEL0N_G lab=sel0_low_bar}
C {devices/lab_pin.sym} 10260 430 0 1 {name=l_MBUFSEL0N_S lab=vss}
C {devices/lab_pin.sym} 10260 400 0 1 {name=l_MBUFSEL0N_B lab=vss}
T {true phase} 10310 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10660 400 0 0 {name=MBUFSEL0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10680 370 0 1 {name=l_MBUFSEL0P_S lab=vdd}
C {devices/lab_pin.sym} 10640 400 0 0 {name=l_MBUFSEL0P_G lab=sel0_low_bar}
C {devices/lab_pin.sym} 10680 430 0 1 {name=l_MBUFSEL0P_D lab=sel0_low}
C {devices/lab_pin.sym} 10680 400 0 1 {name=l_MBUFSEL0P_B lab=vdd}
T {true phase} 10730 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 600 0 0 {name=MSHIFTSEL0A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9420 570 0 1 {name=l_MSHIFTSEL0A_D lab=sel0_high_bar}
C {devices/lab_pin.sym} 9380 600 0 0 {name=l_MSHIFTSEL0A_G lab=sel0_low}
C {devices/lab_pin.sym} 9420 630 0 1 {name=l_MSHIFTSEL0A_S lab=vss}
C {devices/lab_pin.sym} 9420 600 0 1 {name=l_MSHIFTSEL0A_B lab=vss}
T {wide, wins at 1.08 v gate drive} 9470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9820 600 0 0 {name=MSHIFTSEL0B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9840 570 0 1 {name=l_MSHIFTSEL0B_D lab=sel0_high}
C {devices/lab_pin.sym} 9800 600 0 0 {name=l_MSHIFTSEL0B_G lab=sel0_low_bar}
C {devices/lab_pin.sym} 9840 630 0 1 {name=l_MSHIFTSEL0B_S lab=vss}
C {devices/lab_pin.sym} 9840 600 0 1 {name=l_MSHIFTSEL0B_B lab=vss}
T {wide, wins at 1.08 v gate drive} 9890 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10240 600 0 0 {name=MLATCHSEL0A
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10260 570 0 1 {name=l_MLATCHSEL0A_S lab=vddh}
C {devices/lab_pin.sym} 10220 600 0 0 {name=l_MLATCHSEL0A_G lab=sel0_high}
C {devices/lab_pin.sym} 10260 630 0 1 {name=l_MLATCHSEL0A_D lab=sel0_high_bar}
C {devices/lab_pin.sym} 10260 600 0 1 {name=l_MLATCHSEL0A_B lab=vddh}
T {weak latch load} 10310 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10660 600 0 0 {name=MLATCHSEL0B
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10680 570 0 1 {name=l_MLATCHSEL0B_S lab=vddh}
C {devices/lab_pin.sym} 10640 600 0 0 {name=l_MLATCHSEL0B_G lab=sel0_high_bar}
C {devices/lab_pin.sym} 10680 630 0 1 {name=l_MLATCHSEL0B_D lab=sel0_high}
C {devices/lab_pin.sym} 10680 600 0 1 {name=l_MLATCHSEL0B_B lab=vddh}
T {weak latch load} 10730 590 0 0 0.2 0.2 {}
T {decoder} 11240 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11280 0 0 0 {name=MNOR3PA
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11300 -30 0 1 {name=l_MNOR3PA_S lab=vddh}
C {devices/lab_pin.sym} 11260 0 0 0 {name=l_MNOR3PA_G lab=sel1_high_bar}
C {devices/lab_pin.sym} 11300 30 0 1 {name=l_MNOR3PA_D lab=nor3_mid}
C {devices/lab_pin.sym} 11300 0 0 1 {name=l_MNOR3PA_B lab=vddh}
T {series pair, twice nmos} 11350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11700 0 0 0 {name=MNOR3PB
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 -30 0 1 {name=l_MNOR3PB_S lab=nor3_mid}
C {devices/lab_pin.sym} 11680 0 0 0 {name=l_MNOR3PB_G lab=sel0_high_bar}
C {devices/lab_pin.sym} 11720 30 0 1 {name=l_MNOR3PB_D lab=pick3}
C {devices/lab_pin.sym} 11720 0 0 1 {name=l_MNOR3PB_B lab=vddh}
T {series pair, twice nmos} 11770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12120 0 0 0 {name=MNOR3NA
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12140 -30 0 1 {name=l_MNOR3NA_D lab=pick3}
C {devices/lab_pin.sym} 12100 0 0 0 {name=l_MNOR3NA_G lab=sel1_high_bar}
C {devices/lab_pin.sym} 12140 30 0 1 {name=l_MNOR3NA_S lab=vss}
C {devices/lab_pin.sym} 12140 0 0 1 {name=l_MNOR3NA_B lab=vss}
T {minimum logic} 12190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12540 0 0 0 {name=MNOR3NB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12560 -30 0 1 {name=l_MNOR3NB_D lab=pick3}
C {devices/lab_pin.sym} 12520 0 0 0 {name=l_MNOR3NB_G lab=sel0_high_bar}
C {devices/lab_pin.sym} 12560 30 0 1 {name=l_MNOR3NB_S lab=vss}
C {devices/lab_pin.sym} 12560 0 0 1 {name=l_MNOR3NB_B lab=vss}
T {minimum logic} 12610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11280 200 0 0 {name=MINV3P
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11300 170 0 1 {name=l_MINV3P_S lab=vddh}
C {devices/lab_pin.sym} 11260 200 0 0 {name=l_MINV3P_G lab=pick3}
C {devices/lab_pin.sym} 11300 230 0 1 {name=l_MINV3P_D lab=pick3_bar}
C {devices/lab_pin.sym} 11300 200 0 1 {name=l_MINV3P_B lab=vddh}
T {minimum logic} 11350 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11700 200 0 0 {name=MINV3N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 170 0 1 {name=l_MINV3N_D lab=pick3_bar}
C {devices/lab_pin.sym} 11680 200 0 0 {name=l_MINV3N_G lab=pick3}
C {devices/lab_pin.sym} 11720 230 0 1 {name=l_MINV3N_S lab=vss}
C {devices/lab_pin.sym} 11720 200 0 1 {name=l_MINV3N_B lab=vss}
T {minimum logic} 11770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12120 200 0 0 {name=MNOR2PA
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12140 170 0 1 {name=l_MNOR2PA_S lab=vddh}
C {devices/lab_pin.sym} 12100 200 0 0 {name=l_MNOR2PA_G lab=sel1_high_bar}
C {devices/lab_pin.sym} 12140 230 0 1 {name=l_MNOR2PA_D lab=nor2_mid}
C {devices/lab_pin.sym} 12140 200 0 1 {name=l_MNOR2PA_B lab=vddh}
T {series pair, twice nmos} 12190 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12540 200 0 0 {name=MNOR2PB
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12560 170 0 1 {name=l_MNOR2PB_S lab=nor2_mid}
C {devices/lab_pin.sym} 12520 200 0 0 {name=l_MNOR2PB_G lab=sel0_high}
C {devices/lab_pin.sym} 12560 230 0 1 {name=l_MNOR2PB_D lab=pick2}
C {devices/lab_pin.sym} 12560 200 0 1 {name=l_MNOR2PB_B lab=vddh}
T {series pair, twice nmos} 12610 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11280 400 0 0 {name=MNOR2NA
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11300 370 0 1 {name=l_MNOR2NA_D lab=pick2}
C {devices/lab_pin.sym} 11260 400 0 0 {name=l_MNOR2NA_G lab=sel1_high_bar}
C {devices/lab_pin.sym} 11300 430 0 1 {name=l_MNOR2NA_S lab=vss}
C {devices/lab_pin.sym} 11300 400 0 1 {name=l_MNOR2NA_B lab=vss}
T {minimum logic} 11350 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11700 400 0 0 {name=MNOR2NB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 370 0 1 {name=l_MNOR2NB_D lab=pick2}
C {devices/lab_pin.sym} 11680 400 0 0 {name=l_MNOR2NB_G lab=sel0_high}
C {devices/lab_pin.sym} 11720 430 0 1 {name=l_MNOR2NB_S lab=vss}
C {devices/lab_pin.sym} 11720 400 0 1 {name=l_MNOR2NB_B lab=vss}
T {minimum logic} 11770 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12120 400 0 0 {name=MINV2P
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12140 370 0 1 {name=l_MINV2P_S lab=vddh}
C {devices/lab_pin.sym} 12100 400 0 0 {name=l_MINV2P_G lab=pick2}
C {devices/lab_pin.sym} 12140 430 0 1 {name=l_MINV2P_D lab=pick2_bar}
C {devices/lab_pin.sym} 12140 400 0 1 {name=l_MINV2P_B lab=vddh}
T {minimum logic} 12190 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12540 400 0 0 {name=MINV2N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12560 370 0 1 {name=l_MINV2N_D lab=pick2_bar}
C {devices/lab_pin.sym} 12520 400 0 0 {name=l_MINV2N_G lab=pick2}
C {devices/lab_pin.sym} 12560 430 0 1 {name=l_MINV2N_S lab=vss}
C {devices/lab_pin.sym} 12560 400 0 1 {name=l_MINV2N_B lab=vss}
T {minimum logic} 12610 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11280 600 0 0 {name=MNOR1PA
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11300 570 0 1 {name=l_MNOR1PA_S lab=vddh}
C {devices/lab_pin.sym} 11260 600 0 0 {name=l_MNOR1PA_G lab=sel1_high}
C {devices/lab_pin.sym} 11300 630 0 1 {name=l_MNOR1PA_D lab=nor1_mid}
C {devices/lab_pin.sym} 11300 600 0 1 {name=l_MNOR1PA_B lab=vddh}
T {series pair, twice nmos} 11350 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11700 600 0 0 {name=MNOR1PB
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 570 0 1 {name=l_MNOR1PB_S lab=nor1_mid}
C {devices/lab_pin.sym} 11680 600 0 0 {name=l_MNOR1PB_G lab=sel0_high_bar}
C {devices/lab_pin.sym} 11720 630 0 1 {name=l_MNOR1PB_D lab=pick1}
C {devices/lab_pin.sym} 11720 600 0 1 {name=l_MNOR1PB_B lab=vddh}
T {series pair, twice nmos} 11770 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12120 600 0 0 {name=MNOR1NA
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12140 570 0 1 {name=l_MNOR1NA_D lab=pick1}
C {devices/lab_pin.sym} 12100 600 0 0 {name=l_MNOR1NA_G lab=sel1_high}
C {devices/lab_pin.sym} 12140 630 0 1 {name=l_MNOR1NA_S lab=vss}
C {devices/lab_pin.sym} 12140 600 0 1 {name=l_MNOR1NA_B lab=vss}
T {minimum logic} 12190 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12540 600 0 0 {name=MNOR1NB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12560 570 0 1 {name=l_MNOR1NB_D lab=pick1}
C {devices/lab_pin.sym} 12520 600 0 0 {name=l_MNOR1NB_G lab=sel0_high_bar}
C {devices/lab_pin.sym} 12560 630 0 1 {name=l_MNOR1NB_S lab=vss}
C {devices/lab_pin.sym} 12560 600 0 1 {name=l_MNOR1NB_B lab=vss}
T {minimum logic} 12610 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11280 800 0 0 {name=MINV1P
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11300 770 0 1 {name=l_MINV1P_S lab=vddh}
C {devices/lab_pin.sym} 11260 800 0 0 {name=l_MINV1P_G lab=pick1}
C {devices/lab_pin.sym} 11300 830 0 1 {name=l_MINV1P_D lab=pick1_bar}
C {devices/lab_pin.sym} 11300 800 0 1 {name=l_MINV1P_B lab=vddh}
T {minimum logic} 11350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11700 800 0 0 {name=MINV1N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 770 0 1 {name=l_MINV1N_D lab=pick1_bar}
C {devices/lab_pin.sym} 11680 800 0 0 {name=l_MINV1N_G lab=pick1}
C {devices/lab_pin.sym} 11720 830 0 1 {name=l_MINV1N_S lab=vss}
C {devices/lab_pin.sym} 11720 800 0 1 {name=l_MINV1N_B lab=vss}
T {minimum logic} 11770 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12120 800 0 0 {name=MNOR0PA
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12140 770 0 1 {name=l_MNOR0PA_S lab=vddh}
C {devices/lab_pin.sym} 12100 800 0 0 {name=l_MNOR0PA_G lab=sel1_high}
C {devices/lab_pin.sym} 12140 830 0 1 {name=l_MNOR0PA_D lab=nor0_mid}
C {devices/lab_pin.sym} 12140 800 0 1 {name=l_MNOR0PA_B lab=vddh}
T {series pair, twice nmos} 12190 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12540 800 0 0 {name=MNOR0PB
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12560 770 0 1 {name=l_MNOR0PB_S lab=nor0_mid}
C {devices/lab_pin.sym} 12520 800 0 0 {name=l_MNOR0PB_G lab=sel0_high}
C {devices/lab_pin.sym} 12560 830 0 1 {name=l_MNOR0PB_D lab=pick0}
C {devices/lab_pin.sym} 12560 800 0 1 {name=l_MNOR0PB_B lab=vddh}
T {series pair, twice nmos} 12610 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11280 1000 0 0 {name=MNOR0NA
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11300 970 0 1 {name=l_MNOR0NA_D lab=pick0}
C {devices/lab_pin.sym} 11260 1000 0 0 {name=l_MNOR0NA_G lab=sel1_high}
C {devices/lab_pin.sym} 11300 1030 0 1 {name=l_MNOR0NA_S lab=vss}
C {devices/lab_pin.sym} 11300 1000 0 1 {name=l_MNOR0NA_B lab=vss}
T {minimum logic} 11350 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11700 1000 0 0 {name=MNOR0NB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 970 0 1 {name=l_MNOR0NB_D lab=pick0}
C {devices/lab_pin.sym} 11680 1000 0 0 {name=l_MNOR0NB_G lab=sel0_high}
C {devices/lab_pin.sym} 11720 1030 0 1 {name=l_MNOR0NB_S lab=vss}
C {devices/lab_pin.sym} 11720 1000 0 1 {name=l_MNOR0NB_B lab=vss}
T {minimum logic} 11770 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12120 1000 0 0 {name=MINV0P
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12140 970 0 1 {name=l_MINV0P_S lab=vddh}
C {devices/lab_pin.sym} 12100 1000 0 0 {name=l_MINV0P_G lab=pick0}
C {devices/lab_pin.sym} 12140 1030 0 1 {name=l_MINV0P_D lab=pick0_bar}
C {devices/lab_pin.sym} 12140 1000 0 1 {name=l_MINV0P_B lab=vddh}
T {minimum logic} 12190 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12540 1000 0 0 {name=MINV0N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 12560 970 0 1 {name=l_MINV0N_D lab=pick0_bar}
C {devices/lab_pin.sym} 12520 1000 0 0 {name=l_MINV0N_G lab=pick0}
C {devices/lab_pin.sym} 12560 1030 0 1 {name=l_MINV0N_S lab=vss}
C {devices/lab_pin.sym} 12560 1000 0 1 {name=l_MINV0N_B lab=vss}
T {minimum logic} 12610 990 0 0 0.2 0.2 {}
T {valid detector} 13120 -200 0 0 0.4 0.4 {}
T {ok is low unless qd conducts, so a missing vddh reads as not valid.} 13120 -160 0 0 0.25 0.25 {}
T {rhold and rsensebase keep the cold operating point solvable. without them qd self-heating diverges.} 13120 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13160 0 0 0 {name=MSENSEDIODE
l=1u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 13180 -30 0 1 {name=l_MSENSEDIODE_D lab=sense_bias}
C {devices/lab_pin.sym} 13140 0 0 0 {name=l_MSENSEDIODE_G lab=sense_bias}
C {devices/lab_pin.sym} 13180 30 0 1 {name=l_MSENSEDIODE_S lab=vbias}
C {devices/lab_pin.sym} 13180 0 0 1 {name=l_MSENSEDIODE_B lab=vss}
T {4x the cascode, low vddh leak stays under threshold} 13230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13580 0 0 0 {name=MSENSECAS
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 13600 -30 0 1 {name=l_MSENSECAS_D lab=sense_mirror}
C {devices/lab_pin.sym} 13560 0 0 0 {name=l_MSENSECAS_G lab=sense_bias}
C {devices/lab_pin.sym} 13600 30 0 1 {name=l_MSENSECAS_S lab=sense_collector}
C {devices/lab_pin.sym} 13600 0 0 1 {name=l_MSENSECAS_B lab=vss}
T {keeps qd vce near vbias - vcc} 13650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 14000 0 0 0 {name=RHOLD
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 14000 -30 0 1 {name=l_RHOLD_P lab=sense_collector}
C {devices/lab_pin.sym} 14000 30 0 1 {name=l_RHOLD_M lab=vbias}
T {100 k holds qd collector near vbias} 14070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 14420 0 0 0 {name=RSENSEBASE
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 14420 -30 0 1 {name=l_RSENSEBASE_P lab=vbias}
C {devices/lab_pin.sym} 14420 30 0 1 {name=l_RSENSEBASE_M lab=sense_base}
T {10 k base stopper} 14490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 13160 200 0 0 {name=QSENSE
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 13180 170 0 1 {name=l_QSENSE_C lab=sense_collector}
C {devices/lab_pin.sym} 13140 200 0 0 {name=l_QSENSE_B lab=sense_base}
C {devices/lab_pin.sym} 13180 230 0 1 {name=l_QSENSE_E lab=sense_emitter}
C {devices/lab_pin.sym} 13180 200 0 1 {name=l_QSENSE_S lab=vss}
T {nx 1, 1/8 of q2} 13230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 13580 200 0 0 {name=RSENSE
w=1u
l=30.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 13580 170 0 1 {name=l_RSENSE_P lab=sense_emitter}
C {devices/lab_pin.sym} 13580 230 0 1 {name=l_RSENSE_M lab=vccs}
T {8 k, q2 at 0.6 to 0.9 ma at threshold} 13650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 200 0 0 {name=MSENSEDIODEP
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 14020 170 0 1 {name=l_MSENSEDIODEP_S lab=vddh}
C {devices/lab_pin.sym} 13980 200 0 0 {name=l_MSENSEDIODEP_G lab=sense_mirror}
C {devices/lab_pin.sym} 14020 230 0 1 {name=l_MSENSEDIODEP_D lab=sense_mirror}
C {devices/lab_pin.sym} 14020 200 0 1 {name=l_MSENSEDIODEP_B lab=vddh}
T {mirror diode} 14070 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14420 200 0 0 {name=MSENSEOUT
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 14440 170 0 1 {name=l_MSENSEOUT_S lab=vddh}
C {devices/lab_pin.sym} 14400 200 0 0 {name=l_MSENSEOUT_G lab=sense_mirror}
C {devices/lab_pin.sym} 14440 230 0 1 {name=l_MSENSEOUT_D lab=valid_high}
C {devices/lab_pin.sym} 14440 200 0 1 {name=l_MSENSEOUT_B lab=vddh}
T {1:1 copy of the qd current} 14490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13160 400 0 0 {name=MTHRESHOLD
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 13180 370 0 1 {name=l_MTHRESHOLD_D lab=valid_high}
C {devices/lab_pin.sym} 13140 400 0 0 {name=l_MTHRESHOLD_G lab=sink_gate}
C {devices/lab_pin.sym} 13180 430 0 1 {name=l_MTHRESHOLD_S lab=vss}
C {devices/lab_pin.sym} 13180 400 0 1 {name=l_MTHRESHOLD_B lab=vss}
T {half unit, 5 ua threshold} 13230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13580 400 0 0 {name=MVALIDPULL
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 13600 370 0 1 {name=l_MVALIDPULL_D lab=valid_bar}
C {devices/lab_pin.sym} 13560 400 0 0 {name=l_MVALIDPULL_G lab=valid_high}
C {devices/lab_pin.sym} 13600 430 0 1 {name=l_MVALIDPULL_S lab=vss}
C {devices/lab_pin.sym} 13600 400 0 1 {name=l_MVALIDPULL_B lab=vss}
T {beats the weak vdd pull-up} 13650 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14000 400 0 0 {name=MVALIDLOAD
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 14020 370 0 1 {name=l_MVALIDLOAD_S lab=vdd}
C {devices/lab_pin.sym} 13980 400 0 0 {name=l_MVALIDLOAD_G lab=vss}
C {devices/lab_pin.sym} 14020 430 0 1 {name=l_MVALIDLOAD_D lab=valid_bar}
C {devices/lab_pin.sym} 14020 400 0 1 {name=l_MVALIDLOAD_B lab=vdd}
T {weak pull-up, reads not valid} 14070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 14420 400 0 0 {name=CVALID model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 14420 370 0 1 {name=l_CVALID_P lab=valid_bar}
C {devices/lab_pin.sym} 14420 430 0 1 {name=l_CVALID_M lab=vdd}
T {lifts valid_bar with a vdd ramp} 14490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13160 600 0 0 {name=MOKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 13180 570 0 1 {name=l_MOKN_D lab=ok}
C {devices/lab_pin.sym} 13140 600 0 0 {name=l_MOKN_G lab=valid_bar}
C {devices/lab_pin.sym} 13180 630 0 1 {name=l_MOKN_S lab=vss}
C {devices/lab_pin.sym} 13180 600 0 1 {name=l_MOKN_B lab=vss}
T {drives 5 ff} 13230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13580 600 0 0 {name=MOKP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 13600 570 0 1 {name=l_MOKP_S lab=vdd}
C {devices/lab_pin.sym} 13560 600 0 0 {name=l_MOKP_G lab=valid_bar}
C {devices/lab_pin.sym} 13600 630 0 1 {name=l_MOKP_D lab=ok}
C {devices/lab_pin.sym} 13600 600 0 1 {name=l_MOKP_B lab=vdd}
T {drives 5 ff} 13650 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 14000 600 0 0 {name=CWVALID value=5f m=1}
C {devices/lab_pin.sym} 14000 570 0 1 {name=l_CWVALID_P lab=valid_high}
C {devices/lab_pin.sym} 14000 630 0 1 {name=l_CWVALID_M lab=vss}
T {wire load, valid} 14070 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 14420 600 0 0 {name=CWOK value=5f m=1}
C {devices/lab_pin.sym} 14420 570 0 1 {name=l_CWOK_P lab=ok}
C {devices/lab_pin.sym} 14420 630 0 1 {name=l_CWOK_M lab=vss}
T {wire load, ok} 14490 590 0 0 0.2 0.2 {}
