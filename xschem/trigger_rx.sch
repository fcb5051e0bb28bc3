v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=trig}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=ok}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=ib_rx}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=cut}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=hold}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {termination, coupling and replica bias} -40 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R1
w=4e-6
l=2.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l1 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l2 sig_type=std_logic lab=vss}
T {200 ohm termination, 2 ma peak} 70 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l3 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l4 sig_type=std_logic lab=in}
T {1 pf, loses 3 % of the swing to m5} 70 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l6 sig_type=std_logic lab=vb}
T {10 kohm, 10 ns with c1} 70 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -80 0 0 {name=C2
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l7 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 pf holds vb against the signal current} 70 -90 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 80 0 0 {name=C3
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 0 50 0 1 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 110 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire load, in} 70 70 0 0 0.25 0.25 {}
T {bias from ib_rx, replica of the first stage} 520 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -560 0 0 {name=M1
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l11 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 580 -590 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -560 0 0 {name=l13 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 580 -560 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {diode for the 20 ua from bias_mirror, pin near 0.4 v at ss_cold} 630 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 -400 0 0 {name=C4
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 -430 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -370 0 1 {name=l16 sig_type=std_logic lab=ib_rx}
T {1.2 pf, follows vdd steps, 50 ns to start} 630 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -240 0 0 {name=M2
l=0.3u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l17 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l19 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {replica source, 200 ua like m4} 630 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M3
l=0.3u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l21 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l23 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {3/4 of m5, parks vb 35 mv above the trip} 630 -90 0 0 0.25 0.25 {}
T {first stage and current-loaded stages} 1080 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -560 0 0 {name=M4
l=0.3u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -530 0 1 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1140 -590 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -560 0 0 {name=l27 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 1140 -560 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {200 ua load sets the s1 ramp} 1190 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -400 0 0 {name=M5
l=0.3u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=l29 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1140 -370 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l31 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {low vgs leaves headroom at ss_cold} 1190 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -240 0 0 {name=M6
l=0.3u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l33 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l35 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {160 ua pull-up of s2} 1190 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -80 0 0 {name=M7
l=0.3u
w=7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -110 0 1 {name=l37 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l39 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
T {trips near 0.6 v, while m4 is still saturated} 1190 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=M8
l=0.3u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l41 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l43 sig_type=std_logic lab=ib_rx}
C {devices/lab_pin.sym} 1140 80 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {160 ua ramp of s3 into m10 and m11} 1190 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=M9
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l45 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l47 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l48 sig_type=std_logic lab=vss}
T {on-resistance sets s3 low, trims the ss slope} 1190 230 0 0 0.25 0.25 {}
T {plain stages, enable gate and output} 1640 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -560 0 0 {name=M10
l=0.13u
w=2.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l49 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1700 -590 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -560 0 0 {name=l51 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1700 -560 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {weak, sets how far s3 must rise} 1750 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=M11
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l53 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l55 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {pulls s4 down against m10 into m12} 1750 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -240 0 0 {name=M12
l=0.13u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -210 0 1 {name=l57 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -240 0 0 {name=l59 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1700 -240 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives the last driver, about 25 ff} 1750 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -80 0 0 {name=M13
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l61 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 1700 -110 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -80 0 0 {name=l63 sig_type=std_logic lab=enok}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {holds cut high while hold is high} 1750 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 80 0 0 {name=M14
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l65 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l66 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1660 80 0 0 {name=l67 sig_type=std_logic lab=enok}
C {devices/lab_pin.sym} 1700 80 0 1 {name=l68 sig_type=std_logic lab=vss}
T {on top, so hold high isolates cut from nc} 1750 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=M15
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l69 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l71 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l72 sig_type=std_logic lab=vss}
T {with m14, cut falls in 40 ps at tt} 1750 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -560 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -530 0 1 {name=l73 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2260 -590 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -560 0 0 {name=l75 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2260 -560 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {static gate, about 10 ff of load} 2310 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -400 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -370 0 1 {name=l77 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l79 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {static gate, about 10 ff of load} 2310 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -240 0 0 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -270 0 1 {name=l81 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2260 -210 0 1 {name=l82 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=l83 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l84 sig_type=std_logic lab=vss}
T {small input load on en} 2310 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -80 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -110 0 1 {name=l85 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2260 -50 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l87 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 2260 -80 0 1 {name=l88 sig_type=std_logic lab=vss}
T {small input load on ok} 2310 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 80 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 110 0 1 {name=l89 sig_type=std_logic lab=enok}
C {devices/lab_pin.sym} 2260 50 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 80 0 0 {name=l91 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2260 80 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {drives m13 and m14} 2310 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 210 0 1 {name=l93 sig_type=std_logic lab=enok}
C {devices/lab_pin.sym} 2260 270 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l95 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2260 240 0 1 {name=l96 sig_type=std_logic lab=vss}
T {drives m13 and m14} 2310 230 0 0 0.25 0.25 {}
T {estimated wire loads} 2760 -700 0 0 0.35 0.35 {}
C {devices/capa.sym} 2800 -560 0 0 {name=C5
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2800 -590 0 1 {name=l97 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2800 -530 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load, s1} 2870 -570 0 0 0.25 0.25 {}
C {devices/capa.sym} 2800 -400 0 0 {name=C6
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2800 -430 0 1 {name=l99 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2800 -370 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wire load, s2} 2870 -410 0 0 0.25 0.25 {}
C {devices/capa.sym} 2800 -240 0 0 {name=C7
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=l101 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2800 -210 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire load, s3} 2870 -250 0 0 0.25 0.25 {}
C {devices/capa.sym} 2800 -80 0 0 {name=C8
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2800 -110 0 1 {name=l103 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 2800 -50 0 1 {name=l104 sig_type=std_logic lab=vss}
T {wire load, s4} 2870 -90 0 0 0.25 0.25 {}
C {devices/capa.sym} 2800 80 0 0 {name=C9
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2800 50 0 1 {name=l105 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 2800 110 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire load, cut to the core} 2870 70 0 0 0.25 0.25 {}
