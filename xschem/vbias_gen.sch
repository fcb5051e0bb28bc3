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
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vrep}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_buf}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vddh}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {bias} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF
l=2u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MREF_D lab=ib_gen}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MREF_G lab=ib_gen}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MREF_S lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MREF_B lab=vss}
T {ib_gen diode, ten 10 ua units} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MSOURCESINK
l=2u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_MSOURCESINK_D lab=source_gate}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MSOURCESINK_G lab=ib_gen}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_MSOURCESINK_S lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_MSOURCESINK_B lab=vss}
T {50 ua, pmos gates charged fast at start-up} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MSOURCEREF
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_MSOURCEREF_S lab=vddh}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MSOURCEREF_G lab=source_gate}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MSOURCEREF_D lab=source_gate}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_MSOURCEREF_B lab=vddh}
T {pmos reference diode, five 10 ua units} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MBUFFER
l=2u
w=4u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_MBUFFER_S lab=vddh}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_MBUFFER_G lab=source_gate}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_MBUFFER_D lab=ib_buf}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_MBUFFER_B lab=vddh}
T {100 ua, the buffer's bias gates charge in a few ns} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MSENSEBIAS
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MSENSEBIAS_S lab=vddh}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MSENSEBIAS_G lab=source_gate}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MSENSEBIAS_D lab=sense_bias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MSENSEBIAS_B lab=vddh}
T {10 ua for the detector cascode} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MCASBIAS
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 170 0 1 {name=l_MCASBIAS_S lab=vddh}
C {devices/lab_pin.sym} 400 200 0 0 {name=l_MCASBIAS_G lab=source_gate}
C {devices/lab_pin.sym} 440 230 0 1 {name=l_MCASBIAS_D lab=cas_gate}
C {devices/lab_pin.sym} 440 200 0 1 {name=l_MCASBIAS_B lab=vddh}
T {10 ua into the cascode bias} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MCASTOP
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 170 0 1 {name=l_MCASTOP_D lab=cas_gate}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_MCASTOP_G lab=cas_gate}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_MCASTOP_S lab=cas_mid}
C {devices/lab_pin.sym} 860 200 0 1 {name=l_MCASTOP_B lab=vss}
T {density of mstringcas} 910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MCASBOTTOM
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l_MCASBOTTOM_D lab=cas_mid}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l_MCASBOTTOM_G lab=cas_mid}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l_MCASBOTTOM_S lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l_MCASBOTTOM_B lab=vss}
T {density of mref, so mstringsink sees its vds} 1330 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=CWIBGEN value=10f m=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l_CWIBGEN_P lab=ib_gen}
C {devices/lab_pin.sym} 0 430 0 1 {name=l_CWIBGEN_M lab=vss}
T {wire load, nmos gates} 70 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 400 0 0 {name=CWSOURCE value=5f m=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_CWSOURCE_P lab=source_gate}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_CWSOURCE_M lab=vss}
T {wire load, pmos gates} 490 390 0 0 0.2 0.2 {}
T {tap string} 1840 -200 0 0 0.4 0.4 {}
T {the string hangs from vddh and carries a cascoded copy of ib_gen, so each tap sits a flat} 1840 -160 0 0 0.25 0.25 {}
T {current times rppd below vddh, as the drop across rset does.} 1840 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MSTRINGSINK
l=2u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l_MSTRINGSINK_D lab=string_low}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l_MSTRINGSINK_G lab=ib_gen}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l_MSTRINGSINK_S lab=vss}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l_MSTRINGSINK_B lab=vss}
T {1:1 copy of ib_gen} 1950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MSTRINGCAS
l=1u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l_MSTRINGCAS_D lab=tap0}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l_MSTRINGCAS_G lab=cas_gate}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l_MSTRINGCAS_S lab=string_low}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l_MSTRINGCAS_B lab=vss}
T {holds the copy at the diode's vds} 2370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 0 0 0 {name=RBASE
w=2u
l=15.91u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l_RBASE_P lab=vddh}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l_RBASE_M lab=tap3}
T {2.1 k, sel 3, q2 at 5.3 ma} 2790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3140 0 0 0 {name=RSTEP32
w=2u
l=3.73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l_RSTEP32_P lab=tap3}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l_RSTEP32_M lab=tap2}
T {485 ohm, sel 2, q2 at 6.5 ma} 3210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 200 0 0 {name=RSTEP21
w=2u
l=5.04u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1880 170 0 1 {name=l_RSTEP21_P lab=tap2}
C {devices/lab_pin.sym} 1880 230 0 1 {name=l_RSTEP21_M lab=tap1}
T {655 ohm, sel 1, q2 at 8.2 ma} 1950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RSTEP10
w=2u
l=5.04u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l_RSTEP10_P lab=tap1}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l_RSTEP10_M lab=tap0}
T {655 ohm, sel 0, q2 at 10 ma} 2370 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 200 0 0 {name=CWTAP0 value=5f m=1}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l_CWTAP0_P lab=tap0}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l_CWTAP0_M lab=vss}
T {wire load, tap} 2790 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3140 200 0 0 {name=CWTAP1 value=5f m=1}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l_CWTAP1_P lab=tap1}
C {devices/lab_pin.sym} 3140 230 0 1 {name=l_CWTAP1_M lab=vss}
T {wire load, tap} 3210 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 400 0 0 {name=CWTAP2 value=5f m=1}
C {devices/lab_pin.sym} 1880 370 0 1 {name=l_CWTAP2_P lab=tap2}
C {devices/lab_pin.sym} 1880 430 0 1 {name=l_CWTAP2_M lab=vss}
T {wire load, tap} 1950 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 400 0 0 {name=CWTAP3 value=5f m=1}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l_CWTAP3_P lab=tap3}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l_CWTAP3_M lab=vss}
T {wire load, tap} 2370 390 0 0 0.2 0.2 {}
T {replica current} 3720 -200 0 0 0.4 0.4 {}
T {the loop holds the drop across rset equal to the picked tap's drop, so the replica carries} 3720 -160 0 0 0.25 0.25 {}
T {ib_gen times an rppd ratio, and q2 eight times that at the replica's density.} 3720 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3760 0 0 0 {name=RSET
w=10u
l=12.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l_RSET_P lab=vddh}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l_RSET_M lab=set_source}
T {335 ohm, q2 at 10 ma at sel 0} 3830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 0 0 0 {name=MFEED
l=0.5u
w=200u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l_MFEED_S lab=set_source}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l_MFEED_G lab=set_gate}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l_MFEED_D lab=vrep}
C {devices/lab_pin.sym} 4200 0 0 1 {name=l_MFEED_B lab=vddh}
T {wide, saturated at 0.66 v at ss cold and sel 0} 4250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 0 0 0 {name=MTAILSET
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l_MTAILSET_D lab=set_tail}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l_MTAILSET_G lab=ib_gen}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l_MTAILSET_S lab=vss}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l_MTAILSET_B lab=vss}
T {20 ua tail} 4670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5020 0 0 0 {name=MINSOURCE
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5040 -30 0 1 {name=l_MINSOURCE_D lab=set_load}
C {devices/lab_pin.sym} 5000 0 0 0 {name=l_MINSOURCE_G lab=set_source}
C {devices/lab_pin.sym} 5040 30 0 1 {name=l_MINSOURCE_S lab=set_tail}
C {devices/lab_pin.sym} 5040 0 0 1 {name=l_MINSOURCE_B lab=vss}
T {input pair, sense side} 5090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 0 0 0 {name=MINTAP
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5460 -30 0 1 {name=l_MINTAP_D lab=set_stage1}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l_MINTAP_G lab=vtap}
C {devices/lab_pin.sym} 5460 30 0 1 {name=l_MINTAP_S lab=set_tail}
C {devices/lab_pin.sym} 5460 0 0 1 {name=l_MINTAP_B lab=vss}
T {input pair, tap side} 5510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 200 0 0 {name=MLOADSOURCE
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 170 0 1 {name=l_MLOADSOURCE_S lab=vddh}
C {devices/lab_pin.sym} 3740 200 0 0 {name=l_MLOADSOURCE_G lab=set_load}
C {devices/lab_pin.sym} 3780 230 0 1 {name=l_MLOADSOURCE_D lab=set_load}
C {devices/lab_pin.sym} 3780 200 0 1 {name=l_MLOADSOURCE_B lab=vddh}
T {small, mirror pole far above the crossover} 3830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 200 0 0 {name=MLOADTAP
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 170 0 1 {name=l_MLOADTAP_S lab=vddh}
C {devices/lab_pin.sym} 4160 200 0 0 {name=l_MLOADTAP_G lab=set_load}
C {devices/lab_pin.sym} 4200 230 0 1 {name=l_MLOADTAP_D lab=set_stage1}
C {devices/lab_pin.sym} 4200 200 0 1 {name=l_MLOADTAP_B lab=vddh}
T {mirror load} 4250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 200 0 0 {name=MSECOND
l=1u
w=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l_MSECOND_S lab=vddh}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l_MSECOND_G lab=set_stage1}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l_MSECOND_D lab=set_gate}
C {devices/lab_pin.sym} 4620 200 0 1 {name=l_MSECOND_B lab=vddh}
T {load density, no systematic offset} 4670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5020 200 0 0 {name=MSECONDSINK
l=2u
w=40u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5040 170 0 1 {name=l_MSECONDSINK_D lab=set_gate}
C {devices/lab_pin.sym} 5000 200 0 0 {name=l_MSECONDSINK_G lab=ib_gen}
C {devices/lab_pin.sym} 5040 230 0 1 {name=l_MSECONDSINK_S lab=vss}
C {devices/lab_pin.sym} 5040 200 0 1 {name=l_MSECONDSINK_B lab=vss}
T {100 ua, second pole above 3 times the crossover} 5090 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5440 200 0 0 {name=RZEROSET
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 5440 170 0 1 {name=l_RZEROSET_P lab=set_stage1}
C {devices/lab_pin.sym} 5440 230 0 1 {name=l_RZEROSET_M lab=set_miller}
T {nulling resistor} 5510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3760 400 0 0 {name=CMILLERSET model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3760 370 0 1 {name=l_CMILLERSET_P lab=set_miller}
C {devices/lab_pin.sym} 3760 430 0 1 {name=l_CMILLERSET_M lab=set_gate}
T {0.5 pf miller} 3830 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 4180 400 0 0 {name=CWSET value=10f m=1}
C {devices/lab_pin.sym} 4180 370 0 1 {name=l_CWSET_P lab=set_gate}
C {devices/lab_pin.sym} 4180 430 0 1 {name=l_CWSET_M lab=vss}
T {wire load, feed gate} 4250 390 0 0 0.2 0.2 {}
T {replica decoupling} 5980 -200 0 0 0.4 0.4 {}
T {an eighth of the core's vbias decoupling, so vrep rides vout the way vbias does and the buffer} 5980 -160 0 0 0.25 0.25 {}
T {sees almost no difference between its inputs over a pulse.} 5980 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6020 0 0 0 {name=CREPLICA model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=l_CREPLICA_P lab=vrep}
C {devices/lab_pin.sym} 6020 30 0 1 {name=l_CREPLICA_M lab=vccs}
T {0.25 pf, an eighth of cbl} 6090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6440 0 0 0 {name=RREPLICADEQ
w=6.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 6440 -30 0 1 {name=l_RREPLICADEQ_P lab=vrep}
C {devices/lab_pin.sym} 6440 30 0 1 {name=l_RREPLICADEQ_M lab=vrep_deq}
T {32 ohm, eight times rbd} 6510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6860 0 0 0 {name=CREPLICADEQ model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6860 -30 0 1 {name=l_CREPLICADEQ_P lab=vrep_deq}
C {devices/lab_pin.sym} 6860 30 0 1 {name=l_CREPLICADEQ_M lab=vccs}
T {2.5 pf, an eighth of cbd} 6930 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 6020 200 0 0 {name=CWREP value=20f m=1}
C {devices/lab_pin.sym} 6020 170 0 1 {name=l_CWREP_P lab=vrep}
C {devices/lab_pin.sym} 6020 230 0 1 {name=l_CWREP_M lab=vss}
T {wire load, vrep to core and buffer} 6090 190 0 0 0.2 0.2 {}
T {tap mux} 7480 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7520 0 0 0 {name=MPASSN0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7540 -30 0 1 {name=l_MPASSN0_D lab=tap0}
C {devices/lab_pin.sym} 7500 0 0 0 {name=l_MPASSN0_G lab=pick0}
C {devices/lab_pin.sym} 7540 30 0 1 {name=l_MPASSN0_S lab=vtap}
C {devices/lab_pin.sym} 7540 0 0 1 {name=l_MPASSN0_B lab=vss}
T {off while the taps sit near vddh} 7590 -10 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 7960 30 0 1 {name=l_MPASSP0_D lab=tap0}
C {devices/lab_pin.sym} 7960 0 0 1 {name=l_MPASSP0_B lab=vddh}
T {main path, taps sit near vddh} 8010 -10 0 0 0.2 0.2 {}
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
T {off while the taps sit near vddh} 8430 -10 0 0 0.2 0.2 {}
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
T {main path, taps sit near vddh} 8850 -10 0 0 0.2 0.2 {}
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
T {off while the taps sit near vddh} 7590 190 0 0 0.2 0.2 {}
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
T {main path, taps sit near vddh} 8010 190 0 0 0.2 0.2 {}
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
T {off while the taps sit near vddh} 8430 190 0 0 0.2 0.2 {}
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
T {main path, taps sit near vddh} 8850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7520 400 0 0 {name=CTAPFILTER model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7520 370 0 1 {name=l_CTAPFILTER_P lab=vtap}
C {devices/lab_pin.sym} 7520 430 0 1 {name=l_CTAPFILTER_M lab=vddh}
T {2 pf, vtap follows vddh} 7590 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 7940 400 0 0 {name=CWVTAP value=20f m=1}
C {devices/lab_pin.sym} 7940 370 0 1 {name=l_CWVTAP_P lab=vtap}
C {devices/lab_pin.sym} 7940 430 0 1 {name=l_CWVTAP_M lab=vss}
T {wire load, vtap to the loop} 8010 390 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 13140 400 0 0 {name=l_MTHRESHOLD_G lab=ib_gen}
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
