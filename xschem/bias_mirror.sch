v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vhi}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vmid}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=itail}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vq3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ib_rx}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_gen}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vddh}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
T {reference input} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNIN
l=2u
w=4u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MNIN_D lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNIN_G lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MNIN_S lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MNIN_B lab=vss}
T {five 20 ua units} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNRX
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MNRX_D lab=ib_rx}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_MNRX_G lab=iref}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_MNRX_S lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l_MNRX_B lab=vss}
T {one unit, 20 ua} 110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNP
l=2u
w=4u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MNP_D lab=pgate}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_MNP_G lab=iref}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MNP_S lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l_MNP_B lab=vss}
T {200 ua into the pmos diode, slews pgate in tens of ns} 110 310 0 0 0.2 0.2 {}
T {pmos mirror} 480 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPIN
l=2u
w=8u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_MPIN_D lab=pgate}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MPIN_G lab=pgate}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_MPIN_S lab=vddh}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_MPIN_B lab=vddh}
T {ten 20 ua units} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 0 {name=MPGEN
l=2u
w=8u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 350 0 1 {name=l_MPGEN_D lab=ib_gen}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_MPGEN_G lab=pgate}
C {devices/lab_pin.sym} 540 290 0 1 {name=l_MPGEN_S lab=vddh}
C {devices/lab_pin.sym} 540 320 0 1 {name=l_MPGEN_B lab=vddh}
T {100 ua to the generator} 630 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MPQ3
l=2u
w=8u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 510 0 1 {name=l_MPQ3_D lab=vq3}
C {devices/lab_pin.sym} 500 480 0 0 {name=l_MPQ3_G lab=pgate}
C {devices/lab_pin.sym} 540 450 0 1 {name=l_MPQ3_S lab=vddh}
C {devices/lab_pin.sym} 540 480 0 1 {name=l_MPQ3_B lab=vddh}
T {400 ua, stiff against the base current of q3} 630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 480 0 0 {name=QQ3
model="npn13G2"
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l_QQ3_C lab=vq3}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l_QQ3_B lab=vq3}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l_QQ3_E lab=vss}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l_QQ3_S lab=vss}
T {q3 replica, five of nx 10: q3 idles at 1.6 times a fifth of vq3 current} 1150 470 0 0 0.2 0.2 {}
T {q1 and q1d base levels} 1000 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RHI
w=4e-6
l=2.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l_RHI_P lab=vhi}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l_RHI_M lab=vmid}
T {about 150 ohm, vhi 300 mv above vmid: q1 keeps 99 % of the tail with its base not yet settled} 1150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 160 0 0 {name=QMID
model="npn13G2"
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l_QMID_C lab=vmid}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l_QMID_B lab=vmid}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l_QMID_E lab=mid_emitter}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l_QMID_S lab=vss}
T {density near q1d, so vmid tracks its vbe} 1150 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 320 0 0 {name=RMID
w=8e-6
l=3.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l_RMID_P lab=mid_emitter}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l_RMID_M lab=vss}
T {about 125 ohm, keeps the tail sink saturated while q1d conducts} 1150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=QQ3B
model="npn13G2"
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l_QQ3B_C lab=vq3}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_QQ3B_B lab=vq3}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l_QQ3B_E lab=vss}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_QQ3B_S lab=vss}
T {q3 replica, one fifth of vq3 current} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 160 0 0 {name=QQ3C
model="npn13G2"
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l_QQ3C_C lab=vq3}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l_QQ3C_B lab=vq3}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l_QQ3C_E lab=vss}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l_QQ3C_S lab=vss}
T {q3 replica, one fifth of vq3 current} 1670 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 320 0 0 {name=QQ3D
model="npn13G2"
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l_QQ3D_C lab=vq3}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l_QQ3D_B lab=vq3}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l_QQ3D_E lab=vss}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l_QQ3D_S lab=vss}
T {q3 replica, one fifth of vq3 current} 1670 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 480 0 0 {name=QQ3E
model="npn13G2"
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l_QQ3E_C lab=vq3}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l_QQ3E_B lab=vq3}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l_QQ3E_E lab=vss}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l_QQ3E_S lab=vss}
T {q3 replica, one fifth of vq3 current} 1670 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MPHI
l=2u
w=8u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 670 0 1 {name=l_MPHI_D lab=hi_gate}
C {devices/lab_pin.sym} 500 640 0 0 {name=l_MPHI_G lab=pgate}
C {devices/lab_pin.sym} 540 610 0 1 {name=l_MPHI_S lab=vddh}
C {devices/lab_pin.sym} 540 640 0 1 {name=l_MPHI_B lab=vddh}
T {200 ua into the level replica, charges the follower's gate in about 10 ns} 630 630 0 0 0.2 0.2 {}
T {q1 level follower} 2100 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MHIREF
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l_MHIREF_D lab=hi_gate}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l_MHIREF_G lab=hi_gate}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l_MHIREF_S lab=hi_rep}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l_MHIREF_B lab=vss}
T {a tenth of mhi at its density, so hi_gate sits one vgs above the level} 2310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 160 0 0 {name=RHIREP
w=1e-6
l=5.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 130 0 1 {name=l_RHIREP_P lab=hi_rep}
C {devices/lab_pin.sym} 2200 190 0 1 {name=l_RHIREP_M lab=rep_mid}
T {ten times rhi, trimmed 20 mv low for qmidrep's lower density} 2310 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 320 0 0 {name=QMIDREP
model="npn13G2"
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l_QMIDREP_C lab=rep_mid}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l_QMIDREP_B lab=rep_mid}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l_QMIDREP_E lab=rep_emitter}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l_QMIDREP_S lab=vss}
T {one emitter at a fifth of qmid's density} 2310 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 480 0 0 {name=RMIDREP
w=1e-6
l=4.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 450 0 1 {name=l_RMIDREP_P lab=rep_emitter}
C {devices/lab_pin.sym} 2200 510 0 1 {name=l_RMIDREP_M lab=vss}
T {about ten times rmid} 2310 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 640 0 0 {name=MHI
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l_MHI_D lab=vddh}
C {devices/lab_pin.sym} 2180 640 0 0 {name=l_MHI_G lab=hi_gate}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l_MHI_S lab=vhi}
C {devices/lab_pin.sym} 2220 640 0 1 {name=l_MHI_B lab=vss}
T {feeds the 2 ma stack, so the base charge of q1 that mon draws moves vhi by 1/gm, about 10 mv} 2310 630 0 0 0.2 0.2 {}
T {tail reference feed on vdd} 2100 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 880 0 0 {name=MNT
l=2u
w=4u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 850 0 1 {name=l_MNT_D lab=tail_ref}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l_MNT_G lab=iref}
C {devices/lab_pin.sym} 2220 910 0 1 {name=l_MNT_S lab=vss}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l_MNT_B lab=vss}
T {five 20 ua units} 2310 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1040 0 0 {name=MPTD
l=1u
w=20u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l_MPTD_D lab=tail_ref}
C {devices/lab_pin.sym} 2180 1040 0 0 {name=l_MPTD_G lab=tail_ref}
C {devices/lab_pin.sym} 2220 1010 0 1 {name=l_MPTD_S lab=vdd}
C {devices/lab_pin.sym} 2220 1040 0 1 {name=l_MPTD_B lab=vdd}
T {100 ua pmos diode, wide so that its vsg stays near 0.6 v at ss and 1.08 v of vdd} 2310 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=MPTAIL
l=1u
w=20u
ng=1
m=56
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l_MPTAIL_D lab=itail}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l_MPTAIL_G lab=tail_ref}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l_MPTAIL_S lab=vdd}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l_MPTAIL_B lab=vdd}
T {1.12 ma into mtd, 32.5 ma of tail within the power budget: a stiff itail, whose kick from the tail's step in mean voltage decays in a few ns} 2310 1190 0 0 0.2 0.2 {}
