v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vtap}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbias_drv}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbias_fb}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ib_buf}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {bias} -40 -200 0 0 0.4 0.4 {}
T {cstart holds pcas_gate low while vddh ramps, so the cascodes conduct as soon as the tail does.} -40 -160 0 0 0.25 0.25 {}
T {mfeed has its own diode. fed from pcas_gate it would lift the tail above vtap during the ramp.} -40 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBIAS
l=2u
w=4u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MBIAS_D lab=ib_buf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MBIAS_G lab=ib_buf}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MBIAS_S lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MBIAS_B lab=vss}
T {100 ua diode, five 20 ua units} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MTAIL
l=2u
w=4u
ng=1
m=15
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l_MTAIL_D lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MTAIL_G lab=ib_buf}
C {devices/lab_pin.sym} 440 30 0 1 {name=l_MTAIL_S lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_MTAIL_B lab=vss}
T {300 ua tail} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MSINK
l=2u
w=4u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_MSINK_D lab=vbias_drv}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MSINK_G lab=ib_buf}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_MSINK_S lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_MSINK_B lab=vss}
T {200 ua keeps the output alive} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MREF
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l_MREF_D lab=pcas_gate}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_MREF_G lab=ib_buf}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l_MREF_S lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l_MREF_B lab=vss}
T {20 ua into the pmos bias} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPBIAS
l=1.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_MPBIAS_S lab=vddh}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_MPBIAS_G lab=pcas_gate}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MPBIAS_D lab=pcas_gate}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MPBIAS_B lab=vddh}
T {narrow, sets the load vsd} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CSTART model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_CSTART_P lab=pcas_gate}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_CSTART_M lab=vss}
T {0.5 pf, cascodes on during the ramp} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MFEEDSINK
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 170 0 1 {name=l_MFEEDSINK_D lab=feed_gate}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_MFEEDSINK_G lab=ib_buf}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_MFEEDSINK_S lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l_MFEEDSINK_B lab=vss}
T {20 ua for the feed diode} 910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=MFEEDDIODE
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l_MFEEDDIODE_S lab=vddh}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l_MFEEDDIODE_G lab=feed_gate}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l_MFEEDDIODE_D lab=feed_gate}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l_MFEEDDIODE_B lab=vddh}
T {own diode, follows ib_buf without lag} 1330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MFEED
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_MFEED_S lab=vddh}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MFEED_G lab=feed_gate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MFEED_D lab=ncas_gate}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_MFEED_B lab=vddh}
T {40 ua into the cascode bias} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RCAS
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_RCAS_P lab=ncas_gate}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_RCAS_M lab=ncas_diode}
T {10 k at 40 ua, pair vds above vdsat} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MNCB
l=0.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 370 0 1 {name=l_MNCB_D lab=ncas_diode}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_MNCB_G lab=ncas_diode}
C {devices/lab_pin.sym} 860 430 0 1 {name=l_MNCB_S lab=tail}
C {devices/lab_pin.sym} 860 400 0 1 {name=l_MNCB_B lab=vss}
T {cascode density, rides on the tail} 910 390 0 0 0.2 0.2 {}
T {input stage} 1840 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MINFB
l=1u
w=120u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l_MINFB_D lab=fb_drain}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l_MINFB_G lab=vbias_fb}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l_MINFB_S lab=tail}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l_MINFB_B lab=vss}
T {120 um2 each for offset, w for gm} 1950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MINTAP
l=1u
w=120u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l_MINTAP_D lab=tap_drain}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l_MINTAP_G lab=vtap}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l_MINTAP_S lab=tail}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l_MINTAP_B lab=vss}
T {120 um2 each for offset, w for gm} 2370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 0 0 0 {name=MCASFB
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l_MCASFB_D lab=mirror}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l_MCASFB_G lab=ncas_gate}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l_MCASFB_S lab=fb_drain}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l_MCASFB_B lab=vss}
T {short, light load on the bias} 2790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 0 0 0 {name=MCASTAP
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -30 0 1 {name=l_MCASTAP_D lab=stage1}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l_MCASTAP_G lab=ncas_gate}
C {devices/lab_pin.sym} 3160 30 0 1 {name=l_MCASTAP_S lab=tap_drain}
C {devices/lab_pin.sym} 3160 0 0 1 {name=l_MCASTAP_B lab=vss}
T {short, light load on the bias} 3210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MLOADA
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l_MLOADA_S lab=vddh}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l_MLOADA_G lab=mirror}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l_MLOADA_D lab=load_a}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l_MLOADA_B lab=vddh}
T {40 um2, small gate for a fast mirror} 1950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MLOADB
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l_MLOADB_S lab=vddh}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l_MLOADB_G lab=mirror}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l_MLOADB_D lab=load_b}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l_MLOADB_B lab=vddh}
T {40 um2, small gate for a fast mirror} 2370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 200 0 0 {name=MPCASA
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l_MPCASA_S lab=load_a}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l_MPCASA_G lab=pcas_gate}
C {devices/lab_pin.sym} 2740 230 0 1 {name=l_MPCASA_D lab=mirror}
C {devices/lab_pin.sym} 2740 200 0 1 {name=l_MPCASA_B lab=vddh}
T {short, light load on cstart} 2790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MPCASB
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 170 0 1 {name=l_MPCASB_S lab=load_b}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l_MPCASB_G lab=pcas_gate}
C {devices/lab_pin.sym} 3160 230 0 1 {name=l_MPCASB_D lab=stage1}
C {devices/lab_pin.sym} 3160 200 0 1 {name=l_MPCASB_B lab=vddh}
T {short, light load on cstart} 3210 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 400 0 0 {name=CWSTAGE1 value=10f m=1}
C {devices/lab_pin.sym} 1880 370 0 1 {name=l_CWSTAGE1_P lab=stage1}
C {devices/lab_pin.sym} 1880 430 0 1 {name=l_CWSTAGE1_M lab=vss}
T {wire load, stage 1} 1950 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 400 0 0 {name=CWMIRROR value=10f m=1}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l_CWMIRROR_P lab=mirror}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l_CWMIRROR_M lab=vss}
T {wire load, mirror} 2370 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 400 0 0 {name=CWNCAS value=5f m=1}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l_CWNCAS_P lab=ncas_gate}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l_CWNCAS_M lab=vss}
T {wire load, cascode gates} 2790 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3140 400 0 0 {name=CWPCAS value=5f m=1}
C {devices/lab_pin.sym} 3140 370 0 1 {name=l_CWPCAS_P lab=pcas_gate}
C {devices/lab_pin.sym} 3140 430 0 1 {name=l_CWPCAS_M lab=vss}
T {wire load, cascode gates} 3210 390 0 0 0.2 0.2 {}
T {output stage} 3720 -170 0 0 0.4 0.4 {}
T {the miller capacitor is kept at 0.1 pf. a larger one couples the vcc ripple on vbias into the output gate.} 3720 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 0 0 0 {name=MOUT
l=0.5u
w=640u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -30 0 1 {name=l_MOUT_S lab=vddh}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l_MOUT_G lab=stage1}
C {devices/lab_pin.sym} 3780 30 0 1 {name=l_MOUT_D lab=vbias_drv}
C {devices/lab_pin.sym} 3780 0 0 1 {name=l_MOUT_B lab=vddh}
T {wide, stage 1 stays above 1.5 v at 9 ma} 3830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4180 0 0 0 {name=RZERO
w=2u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l_RZERO_P lab=stage1}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l_RZERO_M lab=miller}
T {nulling resistor} 4250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 0 0 0 {name=CMILLER model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -30 0 1 {name=l_CMILLER_P lab=miller}
C {devices/lab_pin.sym} 4600 30 0 1 {name=l_CMILLER_M lab=vbias_drv}
T {0.1 pf miller} 4670 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 5020 0 0 0 {name=CWOUT value=50f m=1}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l_CWOUT_P lab=vbias_drv}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l_CWOUT_M lab=vss}
T {wire load, output} 5090 -10 0 0 0.2 0.2 {}
