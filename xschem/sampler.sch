v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sampler.sch           passive mixer and first complex charge-sharing filter
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=rf}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=p1}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=p2}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=p3}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=p4}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=r1}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=r2}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=r3}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=r4}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=hold}
C {iopin.sym} -700 0 0 0 {name=p11 lab=i1p}
C {iopin.sym} -700 40 0 0 {name=p12 lab=i1n}
C {iopin.sym} -700 80 0 0 {name=p13 lab=q1p}
C {iopin.sym} -700 120 0 0 {name=p14 lab=q1n}
C {iopin.sym} -700 160 0 0 {name=p15 lab=vss}
T {mixer switches, p1 to p4 steer rf into i1p, q1n, i1n, q1p} 0 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MX1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l16 lab=rf}
C {lab_pin.sym} -20 -700 0 1 {name=l17 lab=p1}
C {lab_pin.sym} 20 -670 0 0 {name=l18 lab=i1p}
C {lab_pin.sym} 20 -700 0 0 {name=l19 lab=vss}
T {6u in two fingers: 107 ohm at tt and 162 ohm at ss_hot, rf on the shared drain keeps the RF node at 27 fF, 1.5% of CH1} 40 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MX2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l20 lab=rf}
C {lab_pin.sym} 280 -700 0 1 {name=l21 lab=p2}
C {lab_pin.sym} 320 -670 0 0 {name=l22 lab=q1n}
C {lab_pin.sym} 320 -700 0 0 {name=l23 lab=vss}
T {6u in two fingers: 107 ohm at tt and 162 ohm at ss_hot, rf on the shared drain keeps the RF node at 27 fF, 1.5% of CH1} 340 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MX3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l24 lab=rf}
C {lab_pin.sym} 580 -700 0 1 {name=l25 lab=p3}
C {lab_pin.sym} 620 -670 0 0 {name=l26 lab=i1n}
C {lab_pin.sym} 620 -700 0 0 {name=l27 lab=vss}
T {6u in two fingers: 107 ohm at tt and 162 ohm at ss_hot, rf on the shared drain keeps the RF node at 27 fF, 1.5% of CH1} 640 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MX4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l28 lab=rf}
C {lab_pin.sym} 880 -700 0 1 {name=l29 lab=p4}
C {lab_pin.sym} 920 -670 0 0 {name=l30 lab=q1p}
C {lab_pin.sym} 920 -700 0 0 {name=l31 lab=vss}
T {6u in two fingers: 107 ohm at tt and 162 ohm at ss_hot, rf on the shared drain keeps the RF node at 27 fF, 1.5% of CH1} 940 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MHrf l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l32 lab=rf}
C {lab_pin.sym} 1180 -700 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 1220 -670 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1220 -700 0 0 {name=l35 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 1240 -710 0 0 0.15 0.15 {}
T {rotation switches: during r1 cra sits on the I+ node, and each r step moves every CR one branch on (I+, Q+, I-, Q-)} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MRa1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l38 lab=cra}
C {lab_pin.sym} -20 -400 0 1 {name=l39 lab=r1}
C {lab_pin.sym} 20 -370 0 0 {name=l40 lab=i1p}
C {lab_pin.sym} 20 -400 0 0 {name=l41 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 40 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MRa2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l42 lab=cra}
C {lab_pin.sym} 280 -400 0 1 {name=l43 lab=r2}
C {lab_pin.sym} 320 -370 0 0 {name=l44 lab=q1p}
C {lab_pin.sym} 320 -400 0 0 {name=l45 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 340 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MRa3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l46 lab=cra}
C {lab_pin.sym} 580 -400 0 1 {name=l47 lab=r3}
C {lab_pin.sym} 620 -370 0 0 {name=l48 lab=i1n}
C {lab_pin.sym} 620 -400 0 0 {name=l49 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 640 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MRa4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l50 lab=cra}
C {lab_pin.sym} 880 -400 0 1 {name=l51 lab=r4}
C {lab_pin.sym} 920 -370 0 0 {name=l52 lab=q1n}
C {lab_pin.sym} 920 -400 0 0 {name=l53 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 940 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MRb1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l54 lab=crb}
C {lab_pin.sym} 1180 -400 0 1 {name=l55 lab=r1}
C {lab_pin.sym} 1220 -370 0 0 {name=l56 lab=q1p}
C {lab_pin.sym} 1220 -400 0 0 {name=l57 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 1240 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MRb2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l58 lab=crb}
C {lab_pin.sym} 1480 -400 0 1 {name=l59 lab=r2}
C {lab_pin.sym} 1520 -370 0 0 {name=l60 lab=i1n}
C {lab_pin.sym} 1520 -400 0 0 {name=l61 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 1540 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MRb3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l62 lab=crb}
C {lab_pin.sym} 1780 -400 0 1 {name=l63 lab=r3}
C {lab_pin.sym} 1820 -370 0 0 {name=l64 lab=q1n}
C {lab_pin.sym} 1820 -400 0 0 {name=l65 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 1840 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MRb4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l66 lab=crb}
C {lab_pin.sym} 2080 -400 0 1 {name=l67 lab=r4}
C {lab_pin.sym} 2120 -370 0 0 {name=l68 lab=i1p}
C {lab_pin.sym} 2120 -400 0 0 {name=l69 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 2140 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MRc1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l70 lab=crc}
C {lab_pin.sym} -20 -100 0 1 {name=l71 lab=r1}
C {lab_pin.sym} 20 -70 0 0 {name=l72 lab=i1n}
C {lab_pin.sym} 20 -100 0 0 {name=l73 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MRc2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l74 lab=crc}
C {lab_pin.sym} 280 -100 0 1 {name=l75 lab=r2}
C {lab_pin.sym} 320 -70 0 0 {name=l76 lab=q1n}
C {lab_pin.sym} 320 -100 0 0 {name=l77 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MRc3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l78 lab=crc}
C {lab_pin.sym} 580 -100 0 1 {name=l79 lab=r3}
C {lab_pin.sym} 620 -70 0 0 {name=l80 lab=i1p}
C {lab_pin.sym} 620 -100 0 0 {name=l81 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MRc4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l82 lab=crc}
C {lab_pin.sym} 880 -100 0 1 {name=l83 lab=r4}
C {lab_pin.sym} 920 -70 0 0 {name=l84 lab=q1p}
C {lab_pin.sym} 920 -100 0 0 {name=l85 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 940 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MRd1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l86 lab=crd}
C {lab_pin.sym} 1180 -100 0 1 {name=l87 lab=r1}
C {lab_pin.sym} 1220 -70 0 0 {name=l88 lab=q1n}
C {lab_pin.sym} 1220 -100 0 0 {name=l89 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 1240 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MRd2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l90 lab=crd}
C {lab_pin.sym} 1480 -100 0 1 {name=l91 lab=r2}
C {lab_pin.sym} 1520 -70 0 0 {name=l92 lab=i1p}
C {lab_pin.sym} 1520 -100 0 0 {name=l93 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 1540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MRd3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l94 lab=crd}
C {lab_pin.sym} 1780 -100 0 1 {name=l95 lab=r3}
C {lab_pin.sym} 1820 -70 0 0 {name=l96 lab=q1p}
C {lab_pin.sym} 1820 -100 0 0 {name=l97 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 1840 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MRd4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l98 lab=crd}
C {lab_pin.sym} 2080 -100 0 1 {name=l99 lab=r4}
C {lab_pin.sym} 2120 -70 0 0 {name=l100 lab=i1n}
C {lab_pin.sym} 2120 -100 0 0 {name=l101 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.3 ns of the 2.3 ns cycle} 2140 -110 0 0 0.15 0.15 {}
T {hold switches} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MHi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l102 lab=i1p}
C {lab_pin.sym} -20 300 0 1 {name=l103 lab=hold}
C {lab_pin.sym} 20 330 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l105 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MHq1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l106 lab=q1p}
C {lab_pin.sym} 280 300 0 1 {name=l107 lab=hold}
C {lab_pin.sym} 320 330 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l109 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MHi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l110 lab=i1n}
C {lab_pin.sym} 580 300 0 1 {name=l111 lab=hold}
C {lab_pin.sym} 620 330 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l113 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MHq1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l114 lab=q1n}
C {lab_pin.sym} 880 300 0 1 {name=l115 lab=hold}
C {lab_pin.sym} 920 330 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l117 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 940 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MHcra l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l118 lab=cra}
C {lab_pin.sym} 1180 300 0 1 {name=l119 lab=hold}
C {lab_pin.sym} 1220 330 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l121 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MHcrb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l122 lab=crb}
C {lab_pin.sym} 1480 300 0 1 {name=l123 lab=hold}
C {lab_pin.sym} 1520 330 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l125 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 1540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MHcrc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l126 lab=crc}
C {lab_pin.sym} 1780 300 0 1 {name=l127 lab=hold}
C {lab_pin.sym} 1820 330 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l129 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 1840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MHcrd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l130 lab=crd}
C {lab_pin.sym} 2080 300 0 1 {name=l131 lab=hold}
C {lab_pin.sym} 2120 330 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l133 lab=vss}
T {1u: resets its node within the hold time, little leakage when off} 2140 290 0 0 0.15 0.15 {}
T {history capacitors CH, 24 units of 7u x 7u per branch, each unit its own instance, bottom plate (MINUS) on vss} 0 1220 0 0 0.3 0.3 {}
T {i1p: one unit of CH} -300 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CHp1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l166 lab=i1p}
C {lab_pin.sym} 0 1330 0 0 {name=l167 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1300 0 0 {name=CHp2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l168 lab=i1p}
C {lab_pin.sym} 120 1330 0 0 {name=l169 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1300 0 0 {name=CHp3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 0 {name=l170 lab=i1p}
C {lab_pin.sym} 240 1330 0 0 {name=l171 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1300 0 0 {name=CHp4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1270 0 0 {name=l172 lab=i1p}
C {lab_pin.sym} 360 1330 0 0 {name=l173 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1300 0 0 {name=CHp5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l174 lab=i1p}
C {lab_pin.sym} 480 1330 0 0 {name=l175 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CHp6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l176 lab=i1p}
C {lab_pin.sym} 600 1330 0 0 {name=l177 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=CHp7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l178 lab=i1p}
C {lab_pin.sym} 720 1330 0 0 {name=l179 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=CHp8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 0 {name=l180 lab=i1p}
C {lab_pin.sym} 840 1330 0 0 {name=l181 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=CHp9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l182 lab=i1p}
C {lab_pin.sym} 960 1330 0 0 {name=l183 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=CHp10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 0 {name=l184 lab=i1p}
C {lab_pin.sym} 1080 1330 0 0 {name=l185 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CHp11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l186 lab=i1p}
C {lab_pin.sym} 1200 1330 0 0 {name=l187 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1300 0 0 {name=CHp12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l188 lab=i1p}
C {lab_pin.sym} 1320 1330 0 0 {name=l189 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=CHp13 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 0 {name=l190 lab=i1p}
C {lab_pin.sym} 1440 1330 0 0 {name=l191 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1300 0 0 {name=CHp14 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l192 lab=i1p}
C {lab_pin.sym} 1560 1330 0 0 {name=l193 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=CHp15 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l194 lab=i1p}
C {lab_pin.sym} 1680 1330 0 0 {name=l195 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CHp16 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l196 lab=i1p}
C {lab_pin.sym} 1800 1330 0 0 {name=l197 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1300 0 0 {name=CHp17 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l198 lab=i1p}
C {lab_pin.sym} 1920 1330 0 0 {name=l199 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1300 0 0 {name=CHp18 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1270 0 0 {name=l200 lab=i1p}
C {lab_pin.sym} 2040 1330 0 0 {name=l201 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1300 0 0 {name=CHp19 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1270 0 0 {name=l202 lab=i1p}
C {lab_pin.sym} 2160 1330 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1300 0 0 {name=CHp20 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1270 0 0 {name=l204 lab=i1p}
C {lab_pin.sym} 2280 1330 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1300 0 0 {name=CHp21 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 0 {name=l206 lab=i1p}
C {lab_pin.sym} 2400 1330 0 0 {name=l207 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1300 0 0 {name=CHp22 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 0 {name=l208 lab=i1p}
C {lab_pin.sym} 2520 1330 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 1300 0 0 {name=CHp23 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 1270 0 0 {name=l210 lab=i1p}
C {lab_pin.sym} 2640 1330 0 0 {name=l211 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2760 1300 0 0 {name=CHp24 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 1270 0 0 {name=l212 lab=i1p}
C {lab_pin.sym} 2760 1330 0 0 {name=l213 lab=vss}
T {q1p: one unit of CH} -300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=CHqp1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l226 lab=q1p}
C {lab_pin.sym} 0 1490 0 0 {name=l227 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1460 0 0 {name=CHqp2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l228 lab=q1p}
C {lab_pin.sym} 120 1490 0 0 {name=l229 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1460 0 0 {name=CHqp3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1430 0 0 {name=l230 lab=q1p}
C {lab_pin.sym} 240 1490 0 0 {name=l231 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1460 0 0 {name=CHqp4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1430 0 0 {name=l232 lab=q1p}
C {lab_pin.sym} 360 1490 0 0 {name=l233 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1460 0 0 {name=CHqp5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1430 0 0 {name=l234 lab=q1p}
C {lab_pin.sym} 480 1490 0 0 {name=l235 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1460 0 0 {name=CHqp6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1430 0 0 {name=l236 lab=q1p}
C {lab_pin.sym} 600 1490 0 0 {name=l237 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1460 0 0 {name=CHqp7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1430 0 0 {name=l238 lab=q1p}
C {lab_pin.sym} 720 1490 0 0 {name=l239 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1460 0 0 {name=CHqp8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1430 0 0 {name=l240 lab=q1p}
C {lab_pin.sym} 840 1490 0 0 {name=l241 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1460 0 0 {name=CHqp9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1430 0 0 {name=l242 lab=q1p}
C {lab_pin.sym} 960 1490 0 0 {name=l243 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1460 0 0 {name=CHqp10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1430 0 0 {name=l244 lab=q1p}
C {lab_pin.sym} 1080 1490 0 0 {name=l245 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1460 0 0 {name=CHqp11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1430 0 0 {name=l246 lab=q1p}
C {lab_pin.sym} 1200 1490 0 0 {name=l247 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1460 0 0 {name=CHqp12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l248 lab=q1p}
C {lab_pin.sym} 1320 1490 0 0 {name=l249 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1460 0 0 {name=CHqp13 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1430 0 0 {name=l250 lab=q1p}
C {lab_pin.sym} 1440 1490 0 0 {name=l251 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1460 0 0 {name=CHqp14 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1430 0 0 {name=l252 lab=q1p}
C {lab_pin.sym} 1560 1490 0 0 {name=l253 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1460 0 0 {name=CHqp15 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1430 0 0 {name=l254 lab=q1p}
C {lab_pin.sym} 1680 1490 0 0 {name=l255 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1460 0 0 {name=CHqp16 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1430 0 0 {name=l256 lab=q1p}
C {lab_pin.sym} 1800 1490 0 0 {name=l257 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1460 0 0 {name=CHqp17 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1430 0 0 {name=l258 lab=q1p}
C {lab_pin.sym} 1920 1490 0 0 {name=l259 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1460 0 0 {name=CHqp18 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1430 0 0 {name=l260 lab=q1p}
C {lab_pin.sym} 2040 1490 0 0 {name=l261 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1460 0 0 {name=CHqp19 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1430 0 0 {name=l262 lab=q1p}
C {lab_pin.sym} 2160 1490 0 0 {name=l263 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1460 0 0 {name=CHqp20 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1430 0 0 {name=l264 lab=q1p}
C {lab_pin.sym} 2280 1490 0 0 {name=l265 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1460 0 0 {name=CHqp21 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1430 0 0 {name=l266 lab=q1p}
C {lab_pin.sym} 2400 1490 0 0 {name=l267 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1460 0 0 {name=CHqp22 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1430 0 0 {name=l268 lab=q1p}
C {lab_pin.sym} 2520 1490 0 0 {name=l269 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 1460 0 0 {name=CHqp23 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 1430 0 0 {name=l270 lab=q1p}
C {lab_pin.sym} 2640 1490 0 0 {name=l271 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2760 1460 0 0 {name=CHqp24 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 1430 0 0 {name=l272 lab=q1p}
C {lab_pin.sym} 2760 1490 0 0 {name=l273 lab=vss}
T {i1n: one unit of CH} -300 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=CHn1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l286 lab=i1n}
C {lab_pin.sym} 0 1650 0 0 {name=l287 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1620 0 0 {name=CHn2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1590 0 0 {name=l288 lab=i1n}
C {lab_pin.sym} 120 1650 0 0 {name=l289 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1620 0 0 {name=CHn3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1590 0 0 {name=l290 lab=i1n}
C {lab_pin.sym} 240 1650 0 0 {name=l291 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1620 0 0 {name=CHn4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1590 0 0 {name=l292 lab=i1n}
C {lab_pin.sym} 360 1650 0 0 {name=l293 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1620 0 0 {name=CHn5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1590 0 0 {name=l294 lab=i1n}
C {lab_pin.sym} 480 1650 0 0 {name=l295 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1620 0 0 {name=CHn6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1590 0 0 {name=l296 lab=i1n}
C {lab_pin.sym} 600 1650 0 0 {name=l297 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1620 0 0 {name=CHn7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l298 lab=i1n}
C {lab_pin.sym} 720 1650 0 0 {name=l299 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1620 0 0 {name=CHn8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1590 0 0 {name=l300 lab=i1n}
C {lab_pin.sym} 840 1650 0 0 {name=l301 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1620 0 0 {name=CHn9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1590 0 0 {name=l302 lab=i1n}
C {lab_pin.sym} 960 1650 0 0 {name=l303 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1620 0 0 {name=CHn10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1590 0 0 {name=l304 lab=i1n}
C {lab_pin.sym} 1080 1650 0 0 {name=l305 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1620 0 0 {name=CHn11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1590 0 0 {name=l306 lab=i1n}
C {lab_pin.sym} 1200 1650 0 0 {name=l307 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1620 0 0 {name=CHn12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l308 lab=i1n}
C {lab_pin.sym} 1320 1650 0 0 {name=l309 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1620 0 0 {name=CHn13 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1590 0 0 {name=l310 lab=i1n}
C {lab_pin.sym} 1440 1650 0 0 {name=l311 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1620 0 0 {name=CHn14 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1590 0 0 {name=l312 lab=i1n}
C {lab_pin.sym} 1560 1650 0 0 {name=l313 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1620 0 0 {name=CHn15 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1590 0 0 {name=l314 lab=i1n}
C {lab_pin.sym} 1680 1650 0 0 {name=l315 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1620 0 0 {name=CHn16 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1590 0 0 {name=l316 lab=i1n}
C {lab_pin.sym} 1800 1650 0 0 {name=l317 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1620 0 0 {name=CHn17 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1590 0 0 {name=l318 lab=i1n}
C {lab_pin.sym} 1920 1650 0 0 {name=l319 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1620 0 0 {name=CHn18 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1590 0 0 {name=l320 lab=i1n}
C {lab_pin.sym} 2040 1650 0 0 {name=l321 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1620 0 0 {name=CHn19 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1590 0 0 {name=l322 lab=i1n}
C {lab_pin.sym} 2160 1650 0 0 {name=l323 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1620 0 0 {name=CHn20 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1590 0 0 {name=l324 lab=i1n}
C {lab_pin.sym} 2280 1650 0 0 {name=l325 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1620 0 0 {name=CHn21 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1590 0 0 {name=l326 lab=i1n}
C {lab_pin.sym} 2400 1650 0 0 {name=l327 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1620 0 0 {name=CHn22 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1590 0 0 {name=l328 lab=i1n}
C {lab_pin.sym} 2520 1650 0 0 {name=l329 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 1620 0 0 {name=CHn23 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 1590 0 0 {name=l330 lab=i1n}
C {lab_pin.sym} 2640 1650 0 0 {name=l331 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2760 1620 0 0 {name=CHn24 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 1590 0 0 {name=l332 lab=i1n}
C {lab_pin.sym} 2760 1650 0 0 {name=l333 lab=vss}
T {q1n: one unit of CH} -300 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1780 0 0 {name=CHqn1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1750 0 0 {name=l346 lab=q1n}
C {lab_pin.sym} 0 1810 0 0 {name=l347 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1780 0 0 {name=CHqn2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1750 0 0 {name=l348 lab=q1n}
C {lab_pin.sym} 120 1810 0 0 {name=l349 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1780 0 0 {name=CHqn3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1750 0 0 {name=l350 lab=q1n}
C {lab_pin.sym} 240 1810 0 0 {name=l351 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1780 0 0 {name=CHqn4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1750 0 0 {name=l352 lab=q1n}
C {lab_pin.sym} 360 1810 0 0 {name=l353 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1780 0 0 {name=CHqn5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1750 0 0 {name=l354 lab=q1n}
C {lab_pin.sym} 480 1810 0 0 {name=l355 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1780 0 0 {name=CHqn6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1750 0 0 {name=l356 lab=q1n}
C {lab_pin.sym} 600 1810 0 0 {name=l357 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1780 0 0 {name=CHqn7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1750 0 0 {name=l358 lab=q1n}
C {lab_pin.sym} 720 1810 0 0 {name=l359 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1780 0 0 {name=CHqn8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1750 0 0 {name=l360 lab=q1n}
C {lab_pin.sym} 840 1810 0 0 {name=l361 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1780 0 0 {name=CHqn9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1750 0 0 {name=l362 lab=q1n}
C {lab_pin.sym} 960 1810 0 0 {name=l363 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1780 0 0 {name=CHqn10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1750 0 0 {name=l364 lab=q1n}
C {lab_pin.sym} 1080 1810 0 0 {name=l365 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1780 0 0 {name=CHqn11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1750 0 0 {name=l366 lab=q1n}
C {lab_pin.sym} 1200 1810 0 0 {name=l367 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1780 0 0 {name=CHqn12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1750 0 0 {name=l368 lab=q1n}
C {lab_pin.sym} 1320 1810 0 0 {name=l369 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1780 0 0 {name=CHqn13 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1750 0 0 {name=l370 lab=q1n}
C {lab_pin.sym} 1440 1810 0 0 {name=l371 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1780 0 0 {name=CHqn14 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1750 0 0 {name=l372 lab=q1n}
C {lab_pin.sym} 1560 1810 0 0 {name=l373 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1780 0 0 {name=CHqn15 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1750 0 0 {name=l374 lab=q1n}
C {lab_pin.sym} 1680 1810 0 0 {name=l375 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1780 0 0 {name=CHqn16 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1750 0 0 {name=l376 lab=q1n}
C {lab_pin.sym} 1800 1810 0 0 {name=l377 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1780 0 0 {name=CHqn17 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1750 0 0 {name=l378 lab=q1n}
C {lab_pin.sym} 1920 1810 0 0 {name=l379 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1780 0 0 {name=CHqn18 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1750 0 0 {name=l380 lab=q1n}
C {lab_pin.sym} 2040 1810 0 0 {name=l381 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1780 0 0 {name=CHqn19 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1750 0 0 {name=l382 lab=q1n}
C {lab_pin.sym} 2160 1810 0 0 {name=l383 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1780 0 0 {name=CHqn20 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1750 0 0 {name=l384 lab=q1n}
C {lab_pin.sym} 2280 1810 0 0 {name=l385 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1780 0 0 {name=CHqn21 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1750 0 0 {name=l386 lab=q1n}
C {lab_pin.sym} 2400 1810 0 0 {name=l387 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1780 0 0 {name=CHqn22 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1750 0 0 {name=l388 lab=q1n}
C {lab_pin.sym} 2520 1810 0 0 {name=l389 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 1780 0 0 {name=CHqn23 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 1750 0 0 {name=l390 lab=q1n}
C {lab_pin.sym} 2640 1810 0 0 {name=l391 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2760 1780 0 0 {name=CHqn24 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 1750 0 0 {name=l392 lab=q1n}
C {lab_pin.sym} 2760 1810 0 0 {name=l393 lab=vss}
T {rotating capacitors CR, 12 units each. 12:24 with the 160 fF gm_if input on CH1 gives 0.46, which sets the chain centre, and the small CR1 gives stage 1 its gain. The top plate (PLUS) rotates and the bottom plate stays on vss, so the larger} 0 1930 0 0 0.3 0.3 {}
T {bottom-plate parasitic is shorted and never carries charge from one branch to the next} 0 1960 0 0 0.3 0.3 {}
T {cra: one unit of CR} -300 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2040 0 0 {name=CRa1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2010 0 0 {name=l406 lab=cra}
C {lab_pin.sym} 0 2070 0 0 {name=l407 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2040 0 0 {name=CRa2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2010 0 0 {name=l408 lab=cra}
C {lab_pin.sym} 120 2070 0 0 {name=l409 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2040 0 0 {name=CRa3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2010 0 0 {name=l410 lab=cra}
C {lab_pin.sym} 240 2070 0 0 {name=l411 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2040 0 0 {name=CRa4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2010 0 0 {name=l412 lab=cra}
C {lab_pin.sym} 360 2070 0 0 {name=l413 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2040 0 0 {name=CRa5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2010 0 0 {name=l414 lab=cra}
C {lab_pin.sym} 480 2070 0 0 {name=l415 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2040 0 0 {name=CRa6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2010 0 0 {name=l416 lab=cra}
C {lab_pin.sym} 600 2070 0 0 {name=l417 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2040 0 0 {name=CRa7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2010 0 0 {name=l418 lab=cra}
C {lab_pin.sym} 720 2070 0 0 {name=l419 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2040 0 0 {name=CRa8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2010 0 0 {name=l420 lab=cra}
C {lab_pin.sym} 840 2070 0 0 {name=l421 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2040 0 0 {name=CRa9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2010 0 0 {name=l422 lab=cra}
C {lab_pin.sym} 960 2070 0 0 {name=l423 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2040 0 0 {name=CRa10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2010 0 0 {name=l424 lab=cra}
C {lab_pin.sym} 1080 2070 0 0 {name=l425 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2040 0 0 {name=CRa11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2010 0 0 {name=l426 lab=cra}
C {lab_pin.sym} 1200 2070 0 0 {name=l427 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 2040 0 0 {name=CRa12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2010 0 0 {name=l428 lab=cra}
C {lab_pin.sym} 1320 2070 0 0 {name=l429 lab=vss}
T {crb: one unit of CR} -300 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CRb1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l432 lab=crb}
C {lab_pin.sym} 0 2230 0 0 {name=l433 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2200 0 0 {name=CRb2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 0 {name=l434 lab=crb}
C {lab_pin.sym} 120 2230 0 0 {name=l435 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2200 0 0 {name=CRb3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l436 lab=crb}
C {lab_pin.sym} 240 2230 0 0 {name=l437 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2200 0 0 {name=CRb4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2170 0 0 {name=l438 lab=crb}
C {lab_pin.sym} 360 2230 0 0 {name=l439 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2200 0 0 {name=CRb5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2170 0 0 {name=l440 lab=crb}
C {lab_pin.sym} 480 2230 0 0 {name=l441 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CRb6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l442 lab=crb}
C {lab_pin.sym} 600 2230 0 0 {name=l443 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2200 0 0 {name=CRb7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=l444 lab=crb}
C {lab_pin.sym} 720 2230 0 0 {name=l445 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=CRb8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2170 0 0 {name=l446 lab=crb}
C {lab_pin.sym} 840 2230 0 0 {name=l447 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2200 0 0 {name=CRb9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 0 {name=l448 lab=crb}
C {lab_pin.sym} 960 2230 0 0 {name=l449 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2200 0 0 {name=CRb10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2170 0 0 {name=l450 lab=crb}
C {lab_pin.sym} 1080 2230 0 0 {name=l451 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CRb11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l452 lab=crb}
C {lab_pin.sym} 1200 2230 0 0 {name=l453 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 2200 0 0 {name=CRb12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l454 lab=crb}
C {lab_pin.sym} 1320 2230 0 0 {name=l455 lab=vss}
T {crc: one unit of CR} -300 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2360 0 0 {name=CRc1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2330 0 0 {name=l458 lab=crc}
C {lab_pin.sym} 0 2390 0 0 {name=l459 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2360 0 0 {name=CRc2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2330 0 0 {name=l460 lab=crc}
C {lab_pin.sym} 120 2390 0 0 {name=l461 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2360 0 0 {name=CRc3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2330 0 0 {name=l462 lab=crc}
C {lab_pin.sym} 240 2390 0 0 {name=l463 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2360 0 0 {name=CRc4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2330 0 0 {name=l464 lab=crc}
C {lab_pin.sym} 360 2390 0 0 {name=l465 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2360 0 0 {name=CRc5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2330 0 0 {name=l466 lab=crc}
C {lab_pin.sym} 480 2390 0 0 {name=l467 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2360 0 0 {name=CRc6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2330 0 0 {name=l468 lab=crc}
C {lab_pin.sym} 600 2390 0 0 {name=l469 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2360 0 0 {name=CRc7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2330 0 0 {name=l470 lab=crc}
C {lab_pin.sym} 720 2390 0 0 {name=l471 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2360 0 0 {name=CRc8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2330 0 0 {name=l472 lab=crc}
C {lab_pin.sym} 840 2390 0 0 {name=l473 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2360 0 0 {name=CRc9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2330 0 0 {name=l474 lab=crc}
C {lab_pin.sym} 960 2390 0 0 {name=l475 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2360 0 0 {name=CRc10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2330 0 0 {name=l476 lab=crc}
C {lab_pin.sym} 1080 2390 0 0 {name=l477 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2360 0 0 {name=CRc11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2330 0 0 {name=l478 lab=crc}
C {lab_pin.sym} 1200 2390 0 0 {name=l479 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 2360 0 0 {name=CRc12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2330 0 0 {name=l480 lab=crc}
C {lab_pin.sym} 1320 2390 0 0 {name=l481 lab=vss}
T {crd: one unit of CR} -300 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2520 0 0 {name=CRd1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l484 lab=crd}
C {lab_pin.sym} 0 2550 0 0 {name=l485 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2520 0 0 {name=CRd2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2490 0 0 {name=l486 lab=crd}
C {lab_pin.sym} 120 2550 0 0 {name=l487 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2520 0 0 {name=CRd3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2490 0 0 {name=l488 lab=crd}
C {lab_pin.sym} 240 2550 0 0 {name=l489 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2520 0 0 {name=CRd4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2490 0 0 {name=l490 lab=crd}
C {lab_pin.sym} 360 2550 0 0 {name=l491 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2520 0 0 {name=CRd5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2490 0 0 {name=l492 lab=crd}
C {lab_pin.sym} 480 2550 0 0 {name=l493 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2520 0 0 {name=CRd6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2490 0 0 {name=l494 lab=crd}
C {lab_pin.sym} 600 2550 0 0 {name=l495 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2520 0 0 {name=CRd7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2490 0 0 {name=l496 lab=crd}
C {lab_pin.sym} 720 2550 0 0 {name=l497 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2520 0 0 {name=CRd8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2490 0 0 {name=l498 lab=crd}
C {lab_pin.sym} 840 2550 0 0 {name=l499 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2520 0 0 {name=CRd9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2490 0 0 {name=l500 lab=crd}
C {lab_pin.sym} 960 2550 0 0 {name=l501 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2520 0 0 {name=CRd10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2490 0 0 {name=l502 lab=crd}
C {lab_pin.sym} 1080 2550 0 0 {name=l503 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2520 0 0 {name=CRd11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2490 0 0 {name=l504 lab=crd}
C {lab_pin.sym} 1200 2550 0 0 {name=l505 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 2520 0 0 {name=CRd12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2490 0 0 {name=l506 lab=crd}
C {lab_pin.sym} 1320 2550 0 0 {name=l507 lab=vss}
