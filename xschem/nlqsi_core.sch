v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=cut}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=hold}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vhi}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=vmid}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=itail}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vq3}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vout}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vcc_coil}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdr}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vrep}
T {tank current switch q1} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A
model="npn13G2"
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_Q1A_C lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_Q1A_B lab=base_q1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_Q1A_E lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_Q1A_S lab=vss}
T {half of q1, nx 16 carries the tail current} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Q1B
model="npn13G2"
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_Q1B_C lab=vout}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_Q1B_B lab=base_q1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_Q1B_E lab=tail}
C {devices/lab_pin.sym} 20 160 0 1 {name=l_Q1B_S lab=vss}
T {half of q1, nx 16 for less vout and base load} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=Q1DA
model="npn13G2"
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l_Q1DA_C lab=vcc_coil}
C {devices/lab_pin.sym} -20 640 0 0 {name=l_Q1DA_B lab=vmid}
C {devices/lab_pin.sym} 20 670 0 1 {name=l_Q1DA_E lab=tail}
C {devices/lab_pin.sym} 20 640 0 1 {name=l_Q1DA_S lab=vss}
T {half of q1d, takes the tail while q1 is cut} 110 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q1DB
model="npn13G2"
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_Q1DB_C lab=vcc_coil}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_Q1DB_B lab=vmid}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_Q1DB_E lab=tail}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_Q1DB_S lab=vss}
T {half of q1d, same size as q1} 110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MT
l=1u
w=200u
ng=2
m=29
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 1 {name=l_MT_D lab=tail}
C {devices/lab_pin.sym} -20 960 0 0 {name=l_MT_G lab=itail}
C {devices/lab_pin.sym} 20 990 0 1 {name=l_MT_S lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l_MT_B lab=vss}
T {tail sink, 29 times mtd, two 100 um fingers each: 58 devices once extracted, which simulate at a fraction of the cost of 145; the gate's poly rc does not matter in a dc sink} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MTD
l=1u
w=200u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l_MTD_D lab=itail}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l_MTD_G lab=itail}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l_MTD_S lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l_MTD_B lab=vss}
T {reference diode at 1.14 ma, fingers of the same 100 um, so narrow-width effects cancel} 110 1110 0 0 0.2 0.2 {}
T {damping device q2} 480 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q2A
model="npn13G2"
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_Q2A_C lab=vbias}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_Q2A_B lab=vbias}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_Q2A_E lab=vout}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_Q2A_S lab=vss}
T {half of q2, vt/i + re under z0/2 at 5.3 ma} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 160 0 0 {name=Q2B
model="npn13G2"
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 540 130 0 1 {name=l_Q2B_C lab=vbias}
C {devices/lab_pin.sym} 500 160 0 0 {name=l_Q2B_B lab=vbias}
C {devices/lab_pin.sym} 540 190 0 1 {name=l_Q2B_E lab=vout}
C {devices/lab_pin.sym} 540 160 0 1 {name=l_Q2B_S lab=vss}
T {half of q2, nx 8 for low vout load} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPA
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_MPA_D lab=on}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MPA_G lab=cut_buf}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_MPA_S lab=vdr}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_MPA_B lab=vdr}
T {nand, ends the kick when cut_late falls} 1150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MPA2
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l_MPA2_D lab=on}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l_MPA2_G lab=cut_late}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l_MPA2_S lab=vdr}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l_MPA2_B lab=vdr}
T {nand, wide: ends the kick promptly at ss} 1150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MNA
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l_MNA_D lab=on}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l_MNA_G lab=cut_buf}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l_MNA_S lab=on_mid}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l_MNA_B lab=vss}
T {fast fall of on, the cut edge, wide in series} 1150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MNA2
l=0.13u
w=96u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l_MNA2_D lab=on_mid}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l_MNA2_G lab=cut_late}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l_MNA2_S lab=vss}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l_MNA2_B lab=vss}
T {series pair, already on at the cut, twice as wide} 1150 470 0 0 0.2 0.2 {}
T {last driver, kick path} 1000 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MPB
l=0.13u
w=96u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l_MPB_D lab=kick}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l_MPB_G lab=on}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l_MPB_S lab=vdr}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l_MPB_B lab=vdr}
T {sharp kick edge into ckick, sized for ss at the rail's low point} 1150 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNB
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l_MNB_D lab=kick}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l_MNB_G lab=on}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l_MNB_S lab=vss}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l_MNB_B lab=vss}
T {ends the kick, the negative edge turns q3 off} 1150 790 0 0 0.2 0.2 {}
T {switch pair on the q1 base} 1520 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=MPC
l=0.13u
w=48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l_MPC_D lab=off}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l_MPC_G lab=switch_n}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l_MPC_S lab=vdr}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l_MPC_B lab=vdr}
T {turns mon off within the kick delay} 1670 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MNC
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l_MNC_D lab=off}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l_MNC_G lab=switch_n}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l_MNC_S lab=vss}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l_MNC_B lab=vss}
T {turns mon on at the end of the kick} 1670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 960 0 0 {name=MPE
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l_MPE_D lab=charge}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l_MPE_G lab=off}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l_MPE_S lab=vdr}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l_MPE_B lab=vdr}
T {weak, spreads the turn-on charge} 1670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=MNE
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1090 0 1 {name=l_MNE_D lab=charge}
C {devices/lab_pin.sym} 1540 1120 0 0 {name=l_MNE_G lab=off}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l_MNE_S lab=vss}
C {devices/lab_pin.sym} 1580 1120 0 1 {name=l_MNE_B lab=vss}
T {discharges con after the cut} 1670 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1280 0 0 {name=CON model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l_CON_c0 lab=charge}
C {devices/lab_pin.sym} 1560 1310 0 1 {name=l_CON_c1 lab=base_q1}
T {300 ff, most of the q1 turn-on charge, so vhi carries little of it} 1670 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1440 0 0 {name=MON
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l_MON_D lab=base_q1}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l_MON_G lab=off}
C {devices/lab_pin.sym} 1580 1410 0 1 {name=l_MON_S lab=vhi}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l_MON_B lab=vhi}
T {thick oxide for vhi up to 1.45 v, about 170 ohm: q1 turns on over about 100 ps} 1670 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1600 0 0 {name=MOFF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l_MOFF_D lab=base_q1}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l_MOFF_G lab=off}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l_MOFF_S lab=vss}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l_MOFF_B lab=vss}
T {thick oxide, holds q1 off after the kick} 1670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1760 0 0 {name=CREF model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1730 0 1 {name=l_CREF_c0 lab=vhi}
C {devices/lab_pin.sym} 1560 1790 0 1 {name=l_CREF_c1 lab=vss}
T {20 pf, carries the turn-on charge} 1670 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1920 0 0 {name=CMID model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1890 0 1 {name=l_CMID_c0 lab=vmid}
C {devices/lab_pin.sym} 1560 1950 0 1 {name=l_CMID_c1 lab=vss}
T {5 pf, carries the base current of q1d} 1670 1910 0 0 0.2 0.2 {}
T {discharge device q3} 2040 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 0 {name=Q3A
model="npn13G2"
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l_Q3A_C lab=base_q1}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l_Q3A_B lab=base_q3}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l_Q3A_E lab=vss}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l_Q3A_S lab=vss}
T {half of q3, nx 16 at 1:16 to its replica} 2190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2080 160 0 0 {name=Q3B
model="npn13G2"
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l_Q3B_C lab=base_q1}
C {devices/lab_pin.sym} 2060 160 0 0 {name=l_Q3B_B lab=base_q3}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l_Q3B_E lab=vss}
C {devices/lab_pin.sym} 2100 160 0 1 {name=l_Q3B_S lab=vss}
T {half of q3, sinks tens of ma for a few ps} 2190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 320 0 0 {name=CKICK model=cap_cmim w=17e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l_CKICK_c0 lab=kick}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l_CKICK_c1 lab=base_q3}
T {293 ff, well above the q3 base capacitance: the cut at ss rides on its charge; wide, so it clears the kick via} 2190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 480 0 0 {name=RQ3
w=0.5e-6
l=0.58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2080 450 0 1 {name=l_RQ3_P lab=vq3}
C {devices/lab_pin.sym} 2080 510 0 1 {name=l_RQ3_M lab=base_q3}
T {300 ohm, q3 base back at vq3 before the next kick} 2190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 640 0 0 {name=CQ3 model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 2080 610 0 1 {name=l_CQ3_c0 lab=vq3}
C {devices/lab_pin.sym} 2080 670 0 1 {name=l_CQ3_c1 lab=vss}
T {10 pf, absorbs the kick charge} 2190 630 0 0 0.2 0.2 {}
T {decoupling} 3080 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=CCOIL model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l_CCOIL_c0 lab=vcc_coil}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l_CCOIL_c1 lab=vss}
T {5 pf at the coil port} 3230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 160 0 0 {name=RBANK
w=50e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=2
}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l_RBANK_P lab=vcc}
C {devices/lab_pin.sym} 3120 190 0 1 {name=l_RBANK_M lab=vcc_bank}
T {about 2 ohm, damps the bond wire against the bank, q near 1.3} 3230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 320 0 0 {name=CBANK model=cap_cmim w=58e-6 l=58e-6 m=30 spiceprefix=X}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l_CBANK_c0 lab=vcc_bank}
C {devices/lab_pin.sym} 3120 350 0 1 {name=l_CBANK_c1 lab=vss}
T {150 pf, 25 mv at the 1 ghz tank current} 3230 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 480 0 0 {name=RDD
w=18.5e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l_RDD_P lab=vdr}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l_RDD_M lab=vdr_deq}
T {7 ohm, near the bond wire's 5 ohm against cdd, so the rail settles in about a cycle} 3230 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 640 0 0 {name=CDD model=cap_cmim w=58e-6 l=58e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 610 0 1 {name=l_CDD_c0 lab=vdr_deq}
C {devices/lab_pin.sym} 3120 670 0 1 {name=l_CDD_c1 lab=vss}
T {40 pf, with rdd near the bond wire's 5 ohm: a damped rail whose train level matches its rest level} 3230 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 800 0 0 {name=CBL model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 770 0 1 {name=l_CBL_c0 lab=vbias}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l_CBL_c1 lab=vcc}
T {2 pf beside q2} 3230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 960 0 0 {name=RBD
w=50e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l_RBD_P lab=vbias}
C {devices/lab_pin.sym} 3120 990 0 1 {name=l_RBD_M lab=vbias_deq}
T {4 ohm de-q} 3230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1120 0 0 {name=CBD model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1090 0 1 {name=l_CBD_c0 lab=vbias_deq}
C {devices/lab_pin.sym} 3120 1150 0 1 {name=l_CBD_c1 lab=vcc}
T {20 pf to vcc} 3230 1110 0 0 0.2 0.2 {}
T {one-shot delay} 2560 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MD1P
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l_MD1P_D lab=late1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l_MD1P_G lab=cut_buf}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l_MD1P_S lab=vdr}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l_MD1P_B lab=vdr}
T {three stages at fan-out 2 to 4 set the one-shot} 2710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MD1N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l_MD1N_D lab=late1}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l_MD1N_G lab=cut_buf}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l_MD1N_S lab=vss}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l_MD1N_B lab=vss}
T {three stages at fan-out 2 to 4 set the one-shot} 2710 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=MD2P
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l_MD2P_D lab=late2}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l_MD2P_G lab=late1}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l_MD2P_S lab=vdr}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l_MD2P_B lab=vdr}
T {buffer} 2710 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=MD2N
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l_MD2N_D lab=late2}
C {devices/lab_pin.sym} 2580 480 0 0 {name=l_MD2N_G lab=late1}
C {devices/lab_pin.sym} 2620 510 0 1 {name=l_MD2N_S lab=vss}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l_MD2N_B lab=vss}
T {buffer} 2710 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 640 0 0 {name=MD3P
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l_MD3P_D lab=cut_late}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l_MD3P_G lab=late2}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l_MD3P_S lab=vdr}
C {devices/lab_pin.sym} 2620 640 0 1 {name=l_MD3P_B lab=vdr}
T {drives the nand and aoi gates, about 200 ff} 2710 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MD3N
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l_MD3N_D lab=cut_late}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l_MD3N_G lab=late2}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l_MD3N_S lab=vss}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l_MD3N_B lab=vss}
T {drives the nand and aoi gates, about 200 ff} 2710 790 0 0 0.2 0.2 {}
T {hold-off of the q1 base} 3600 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MPN1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 30 0 1 {name=l_MPN1_D lab=ao_mid}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l_MPN1_G lab=cut_buf}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l_MPN1_S lab=vdr}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l_MPN1_B lab=vdr}
T {aoi, releases q1 with the kick} 3750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 160 0 0 {name=MPN1B
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 190 0 1 {name=l_MPN1B_D lab=ao_mid}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l_MPN1B_G lab=cut_late}
C {devices/lab_pin.sym} 3660 130 0 1 {name=l_MPN1B_S lab=vdr}
C {devices/lab_pin.sym} 3660 160 0 1 {name=l_MPN1B_B lab=vdr}
T {aoi, wide: releases q1 promptly at ss} 3750 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 320 0 0 {name=MPN2
l=0.13u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 350 0 1 {name=l_MPN2_D lab=switch_n}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l_MPN2_G lab=hold}
C {devices/lab_pin.sym} 3660 290 0 1 {name=l_MPN2_S lab=ao_mid}
C {devices/lab_pin.sym} 3660 320 0 1 {name=l_MPN2_B lab=vdr}
T {aoi, hold keeps q1 off, wide in series} 3750 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 480 0 0 {name=MNN1
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 450 0 1 {name=l_MNN1_D lab=switch_n}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l_MNN1_G lab=cut_buf}
C {devices/lab_pin.sym} 3660 510 0 1 {name=l_MNN1_S lab=sw_mid}
C {devices/lab_pin.sym} 3660 480 0 1 {name=l_MNN1_B lab=vss}
T {aoi, mon off about as soon as q3 fires} 3750 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 640 0 0 {name=MNN1B
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 610 0 1 {name=l_MNN1B_D lab=sw_mid}
C {devices/lab_pin.sym} 3620 640 0 0 {name=l_MNN1B_G lab=cut_late}
C {devices/lab_pin.sym} 3660 670 0 1 {name=l_MNN1B_S lab=vss}
C {devices/lab_pin.sym} 3660 640 0 1 {name=l_MNN1B_B lab=vss}
T {aoi, series pair, already on at the cut} 3750 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 800 0 0 {name=MNN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 770 0 1 {name=l_MNN2_D lab=switch_n}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l_MNN2_G lab=hold}
C {devices/lab_pin.sym} 3660 830 0 1 {name=l_MNN2_S lab=vss}
C {devices/lab_pin.sym} 3660 800 0 1 {name=l_MNN2_B lab=vss}
T {aoi, static hold} 3750 790 0 0 0.2 0.2 {}
T {input buffer} 4160 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MBI1P
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l_MBI1P_D lab=cut_inv}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l_MBI1P_G lab=cut}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l_MBI1P_S lab=vdr}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l_MBI1P_B lab=vdr}
T {light load on the receiver, fan-out 4 into mbi2} 4310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 160 0 0 {name=MBI1N
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l_MBI1N_D lab=cut_inv}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l_MBI1N_G lab=cut}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l_MBI1N_S lab=vss}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l_MBI1N_B lab=vss}
T {light load on the receiver, fan-out 4 into mbi2} 4310 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 320 0 0 {name=MBI2P
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l_MBI2P_D lab=cut_buf}
C {devices/lab_pin.sym} 4180 320 0 0 {name=l_MBI2P_G lab=cut_inv}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l_MBI2P_S lab=vdr}
C {devices/lab_pin.sym} 4220 320 0 1 {name=l_MBI2P_B lab=vdr}
T {drives the nand, aoi and delay, about 150 ff} 4310 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 480 0 0 {name=MBI2N
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l_MBI2N_D lab=cut_buf}
C {devices/lab_pin.sym} 4180 480 0 0 {name=l_MBI2N_G lab=cut_inv}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l_MBI2N_S lab=vss}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l_MBI2N_B lab=vss}
T {drives the nand, aoi and delay, about 150 ff} 4310 470 0 0 0.2 0.2 {}
T {replica of q2} 4680 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 4720 0 0 0 {name=QR
model="npn13G2"
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 4740 -30 0 1 {name=l_QR_C lab=vrep}
C {devices/lab_pin.sym} 4700 0 0 0 {name=l_QR_B lab=vrep}
C {devices/lab_pin.sym} 4740 30 0 1 {name=l_QR_E lab=vout}
C {devices/lab_pin.sym} 4740 0 0 1 {name=l_QR_S lab=vss}
T {nx 1 at an eighth of q2's current, same density and self-heating} 4830 -10 0 0 0.2 0.2 {}
