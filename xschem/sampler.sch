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
T {1u: resets its node to vss within the hold time, little leakage when off} 1240 -710 0 0 0.15 0.15 {}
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
T {1u: resets its node to vss within the hold time, little leakage when off} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MHq1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l106 lab=q1p}
C {lab_pin.sym} 280 300 0 1 {name=l107 lab=hold}
C {lab_pin.sym} 320 330 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l109 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MHi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l110 lab=i1n}
C {lab_pin.sym} 580 300 0 1 {name=l111 lab=hold}
C {lab_pin.sym} 620 330 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l113 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MHq1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l114 lab=q1n}
C {lab_pin.sym} 880 300 0 1 {name=l115 lab=hold}
C {lab_pin.sym} 920 330 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l117 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 940 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MHcra l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l118 lab=cra}
C {lab_pin.sym} 1180 300 0 1 {name=l119 lab=hold}
C {lab_pin.sym} 1220 330 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l121 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MHcrb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l122 lab=crb}
C {lab_pin.sym} 1480 300 0 1 {name=l123 lab=hold}
C {lab_pin.sym} 1520 330 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l125 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 1540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MHcrc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l126 lab=crc}
C {lab_pin.sym} 1780 300 0 1 {name=l127 lab=hold}
C {lab_pin.sym} 1820 330 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l129 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 1840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MHcrd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l130 lab=crd}
C {lab_pin.sym} 2080 300 0 1 {name=l131 lab=hold}
C {lab_pin.sym} 2120 330 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l133 lab=vss}
T {1u: resets its node to vss within the hold time, little leakage when off} 2140 290 0 0 0.15 0.15 {}
T {history capacitors CH, 20 units of 7.05u x 7.05u per branch, each unit its own instance, bottom plate (MINUS) on vss} 0 1220 0 0 0.3 0.3 {}
T {rotating capacitors CR, 10 units each. 10:20 with the 155 fF gm_if input, the array wiring and the RF node on CH1 puts the own pole near 27.3 MHz at tt, and the small CR1 gives stage 1 its gain. The top plate (PLUS) rotates and the bottom plate stays on vss, so the larger} 0 1930 0 0 0.3 0.3 {}
T {bottom-plate parasitic is shorted and never carries charge from one branch to the next} 0 1960 0 0 0.3 0.3 {}
T {i1p: one unit of CH} -300 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CHp1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l2000 lab=i1p}
C {lab_pin.sym} 0 1330 0 0 {name=l2001 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1300 0 0 {name=CHp2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l2002 lab=i1p}
C {lab_pin.sym} 120 1330 0 0 {name=l2003 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1300 0 0 {name=CHp3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 0 {name=l2004 lab=i1p}
C {lab_pin.sym} 240 1330 0 0 {name=l2005 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1300 0 0 {name=CHp4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1270 0 0 {name=l2006 lab=i1p}
C {lab_pin.sym} 360 1330 0 0 {name=l2007 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1300 0 0 {name=CHp5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l2008 lab=i1p}
C {lab_pin.sym} 480 1330 0 0 {name=l2009 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CHp6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l2010 lab=i1p}
C {lab_pin.sym} 600 1330 0 0 {name=l2011 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=CHp7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l2012 lab=i1p}
C {lab_pin.sym} 720 1330 0 0 {name=l2013 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=CHp8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 0 {name=l2014 lab=i1p}
C {lab_pin.sym} 840 1330 0 0 {name=l2015 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=CHp9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l2016 lab=i1p}
C {lab_pin.sym} 960 1330 0 0 {name=l2017 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=CHp10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 0 {name=l2018 lab=i1p}
C {lab_pin.sym} 1080 1330 0 0 {name=l2019 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CHp11 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l2020 lab=i1p}
C {lab_pin.sym} 1200 1330 0 0 {name=l2021 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1300 0 0 {name=CHp12 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l2022 lab=i1p}
C {lab_pin.sym} 1320 1330 0 0 {name=l2023 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=CHp13 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 0 {name=l2024 lab=i1p}
C {lab_pin.sym} 1440 1330 0 0 {name=l2025 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1300 0 0 {name=CHp14 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l2026 lab=i1p}
C {lab_pin.sym} 1560 1330 0 0 {name=l2027 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=CHp15 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l2028 lab=i1p}
C {lab_pin.sym} 1680 1330 0 0 {name=l2029 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CHp16 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l2030 lab=i1p}
C {lab_pin.sym} 1800 1330 0 0 {name=l2031 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1300 0 0 {name=CHp17 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l2032 lab=i1p}
C {lab_pin.sym} 1920 1330 0 0 {name=l2033 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1300 0 0 {name=CHp18 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1270 0 0 {name=l2034 lab=i1p}
C {lab_pin.sym} 2040 1330 0 0 {name=l2035 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1300 0 0 {name=CHp19 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1270 0 0 {name=l2036 lab=i1p}
C {lab_pin.sym} 2160 1330 0 0 {name=l2037 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1300 0 0 {name=CHp20 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1270 0 0 {name=l2038 lab=i1p}
C {lab_pin.sym} 2280 1330 0 0 {name=l2039 lab=vss}
T {q1p: one unit of CH} -300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=CHqp1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l2040 lab=q1p}
C {lab_pin.sym} 0 1490 0 0 {name=l2041 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1460 0 0 {name=CHqp2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l2042 lab=q1p}
C {lab_pin.sym} 120 1490 0 0 {name=l2043 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1460 0 0 {name=CHqp3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1430 0 0 {name=l2044 lab=q1p}
C {lab_pin.sym} 240 1490 0 0 {name=l2045 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1460 0 0 {name=CHqp4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1430 0 0 {name=l2046 lab=q1p}
C {lab_pin.sym} 360 1490 0 0 {name=l2047 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1460 0 0 {name=CHqp5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1430 0 0 {name=l2048 lab=q1p}
C {lab_pin.sym} 480 1490 0 0 {name=l2049 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1460 0 0 {name=CHqp6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1430 0 0 {name=l2050 lab=q1p}
C {lab_pin.sym} 600 1490 0 0 {name=l2051 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1460 0 0 {name=CHqp7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1430 0 0 {name=l2052 lab=q1p}
C {lab_pin.sym} 720 1490 0 0 {name=l2053 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1460 0 0 {name=CHqp8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1430 0 0 {name=l2054 lab=q1p}
C {lab_pin.sym} 840 1490 0 0 {name=l2055 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1460 0 0 {name=CHqp9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1430 0 0 {name=l2056 lab=q1p}
C {lab_pin.sym} 960 1490 0 0 {name=l2057 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1460 0 0 {name=CHqp10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1430 0 0 {name=l2058 lab=q1p}
C {lab_pin.sym} 1080 1490 0 0 {name=l2059 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1460 0 0 {name=CHqp11 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1430 0 0 {name=l2060 lab=q1p}
C {lab_pin.sym} 1200 1490 0 0 {name=l2061 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1460 0 0 {name=CHqp12 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l2062 lab=q1p}
C {lab_pin.sym} 1320 1490 0 0 {name=l2063 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1460 0 0 {name=CHqp13 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1430 0 0 {name=l2064 lab=q1p}
C {lab_pin.sym} 1440 1490 0 0 {name=l2065 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1460 0 0 {name=CHqp14 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1430 0 0 {name=l2066 lab=q1p}
C {lab_pin.sym} 1560 1490 0 0 {name=l2067 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1460 0 0 {name=CHqp15 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1430 0 0 {name=l2068 lab=q1p}
C {lab_pin.sym} 1680 1490 0 0 {name=l2069 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1460 0 0 {name=CHqp16 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1430 0 0 {name=l2070 lab=q1p}
C {lab_pin.sym} 1800 1490 0 0 {name=l2071 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1460 0 0 {name=CHqp17 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1430 0 0 {name=l2072 lab=q1p}
C {lab_pin.sym} 1920 1490 0 0 {name=l2073 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1460 0 0 {name=CHqp18 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1430 0 0 {name=l2074 lab=q1p}
C {lab_pin.sym} 2040 1490 0 0 {name=l2075 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1460 0 0 {name=CHqp19 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1430 0 0 {name=l2076 lab=q1p}
C {lab_pin.sym} 2160 1490 0 0 {name=l2077 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1460 0 0 {name=CHqp20 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1430 0 0 {name=l2078 lab=q1p}
C {lab_pin.sym} 2280 1490 0 0 {name=l2079 lab=vss}
T {i1n: one unit of CH} -300 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=CHn1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l2080 lab=i1n}
C {lab_pin.sym} 0 1650 0 0 {name=l2081 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1620 0 0 {name=CHn2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1590 0 0 {name=l2082 lab=i1n}
C {lab_pin.sym} 120 1650 0 0 {name=l2083 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1620 0 0 {name=CHn3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1590 0 0 {name=l2084 lab=i1n}
C {lab_pin.sym} 240 1650 0 0 {name=l2085 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1620 0 0 {name=CHn4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1590 0 0 {name=l2086 lab=i1n}
C {lab_pin.sym} 360 1650 0 0 {name=l2087 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1620 0 0 {name=CHn5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1590 0 0 {name=l2088 lab=i1n}
C {lab_pin.sym} 480 1650 0 0 {name=l2089 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1620 0 0 {name=CHn6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1590 0 0 {name=l2090 lab=i1n}
C {lab_pin.sym} 600 1650 0 0 {name=l2091 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1620 0 0 {name=CHn7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l2092 lab=i1n}
C {lab_pin.sym} 720 1650 0 0 {name=l2093 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1620 0 0 {name=CHn8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1590 0 0 {name=l2094 lab=i1n}
C {lab_pin.sym} 840 1650 0 0 {name=l2095 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1620 0 0 {name=CHn9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1590 0 0 {name=l2096 lab=i1n}
C {lab_pin.sym} 960 1650 0 0 {name=l2097 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1620 0 0 {name=CHn10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1590 0 0 {name=l2098 lab=i1n}
C {lab_pin.sym} 1080 1650 0 0 {name=l2099 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1620 0 0 {name=CHn11 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1590 0 0 {name=l2100 lab=i1n}
C {lab_pin.sym} 1200 1650 0 0 {name=l2101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1620 0 0 {name=CHn12 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l2102 lab=i1n}
C {lab_pin.sym} 1320 1650 0 0 {name=l2103 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1620 0 0 {name=CHn13 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1590 0 0 {name=l2104 lab=i1n}
C {lab_pin.sym} 1440 1650 0 0 {name=l2105 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1620 0 0 {name=CHn14 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1590 0 0 {name=l2106 lab=i1n}
C {lab_pin.sym} 1560 1650 0 0 {name=l2107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1620 0 0 {name=CHn15 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1590 0 0 {name=l2108 lab=i1n}
C {lab_pin.sym} 1680 1650 0 0 {name=l2109 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1620 0 0 {name=CHn16 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1590 0 0 {name=l2110 lab=i1n}
C {lab_pin.sym} 1800 1650 0 0 {name=l2111 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1620 0 0 {name=CHn17 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1590 0 0 {name=l2112 lab=i1n}
C {lab_pin.sym} 1920 1650 0 0 {name=l2113 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1620 0 0 {name=CHn18 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1590 0 0 {name=l2114 lab=i1n}
C {lab_pin.sym} 2040 1650 0 0 {name=l2115 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1620 0 0 {name=CHn19 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1590 0 0 {name=l2116 lab=i1n}
C {lab_pin.sym} 2160 1650 0 0 {name=l2117 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1620 0 0 {name=CHn20 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1590 0 0 {name=l2118 lab=i1n}
C {lab_pin.sym} 2280 1650 0 0 {name=l2119 lab=vss}
T {q1n: one unit of CH} -300 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1780 0 0 {name=CHqn1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1750 0 0 {name=l2120 lab=q1n}
C {lab_pin.sym} 0 1810 0 0 {name=l2121 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1780 0 0 {name=CHqn2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1750 0 0 {name=l2122 lab=q1n}
C {lab_pin.sym} 120 1810 0 0 {name=l2123 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1780 0 0 {name=CHqn3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1750 0 0 {name=l2124 lab=q1n}
C {lab_pin.sym} 240 1810 0 0 {name=l2125 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1780 0 0 {name=CHqn4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1750 0 0 {name=l2126 lab=q1n}
C {lab_pin.sym} 360 1810 0 0 {name=l2127 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1780 0 0 {name=CHqn5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1750 0 0 {name=l2128 lab=q1n}
C {lab_pin.sym} 480 1810 0 0 {name=l2129 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1780 0 0 {name=CHqn6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1750 0 0 {name=l2130 lab=q1n}
C {lab_pin.sym} 600 1810 0 0 {name=l2131 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1780 0 0 {name=CHqn7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1750 0 0 {name=l2132 lab=q1n}
C {lab_pin.sym} 720 1810 0 0 {name=l2133 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 1780 0 0 {name=CHqn8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1750 0 0 {name=l2134 lab=q1n}
C {lab_pin.sym} 840 1810 0 0 {name=l2135 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1780 0 0 {name=CHqn9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1750 0 0 {name=l2136 lab=q1n}
C {lab_pin.sym} 960 1810 0 0 {name=l2137 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1780 0 0 {name=CHqn10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1750 0 0 {name=l2138 lab=q1n}
C {lab_pin.sym} 1080 1810 0 0 {name=l2139 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1780 0 0 {name=CHqn11 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1750 0 0 {name=l2140 lab=q1n}
C {lab_pin.sym} 1200 1810 0 0 {name=l2141 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1780 0 0 {name=CHqn12 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1750 0 0 {name=l2142 lab=q1n}
C {lab_pin.sym} 1320 1810 0 0 {name=l2143 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1780 0 0 {name=CHqn13 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1750 0 0 {name=l2144 lab=q1n}
C {lab_pin.sym} 1440 1810 0 0 {name=l2145 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1780 0 0 {name=CHqn14 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1750 0 0 {name=l2146 lab=q1n}
C {lab_pin.sym} 1560 1810 0 0 {name=l2147 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1780 0 0 {name=CHqn15 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1750 0 0 {name=l2148 lab=q1n}
C {lab_pin.sym} 1680 1810 0 0 {name=l2149 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1780 0 0 {name=CHqn16 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1750 0 0 {name=l2150 lab=q1n}
C {lab_pin.sym} 1800 1810 0 0 {name=l2151 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1780 0 0 {name=CHqn17 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1750 0 0 {name=l2152 lab=q1n}
C {lab_pin.sym} 1920 1810 0 0 {name=l2153 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 1780 0 0 {name=CHqn18 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1750 0 0 {name=l2154 lab=q1n}
C {lab_pin.sym} 2040 1810 0 0 {name=l2155 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1780 0 0 {name=CHqn19 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1750 0 0 {name=l2156 lab=q1n}
C {lab_pin.sym} 2160 1810 0 0 {name=l2157 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 1780 0 0 {name=CHqn20 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 1750 0 0 {name=l2158 lab=q1n}
C {lab_pin.sym} 2280 1810 0 0 {name=l2159 lab=vss}
T {cra: one unit of CR} -300 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2040 0 0 {name=CRa1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2010 0 0 {name=l2160 lab=cra}
C {lab_pin.sym} 0 2070 0 0 {name=l2161 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2040 0 0 {name=CRa2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2010 0 0 {name=l2162 lab=cra}
C {lab_pin.sym} 120 2070 0 0 {name=l2163 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2040 0 0 {name=CRa3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2010 0 0 {name=l2164 lab=cra}
C {lab_pin.sym} 240 2070 0 0 {name=l2165 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2040 0 0 {name=CRa4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2010 0 0 {name=l2166 lab=cra}
C {lab_pin.sym} 360 2070 0 0 {name=l2167 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2040 0 0 {name=CRa5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2010 0 0 {name=l2168 lab=cra}
C {lab_pin.sym} 480 2070 0 0 {name=l2169 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2040 0 0 {name=CRa6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2010 0 0 {name=l2170 lab=cra}
C {lab_pin.sym} 600 2070 0 0 {name=l2171 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2040 0 0 {name=CRa7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2010 0 0 {name=l2172 lab=cra}
C {lab_pin.sym} 720 2070 0 0 {name=l2173 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2040 0 0 {name=CRa8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2010 0 0 {name=l2174 lab=cra}
C {lab_pin.sym} 840 2070 0 0 {name=l2175 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2040 0 0 {name=CRa9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2010 0 0 {name=l2176 lab=cra}
C {lab_pin.sym} 960 2070 0 0 {name=l2177 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2040 0 0 {name=CRa10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2010 0 0 {name=l2178 lab=cra}
C {lab_pin.sym} 1080 2070 0 0 {name=l2179 lab=vss}
T {crb: one unit of CR} -300 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CRb1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l2180 lab=crb}
C {lab_pin.sym} 0 2230 0 0 {name=l2181 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2200 0 0 {name=CRb2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 0 {name=l2182 lab=crb}
C {lab_pin.sym} 120 2230 0 0 {name=l2183 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2200 0 0 {name=CRb3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l2184 lab=crb}
C {lab_pin.sym} 240 2230 0 0 {name=l2185 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2200 0 0 {name=CRb4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2170 0 0 {name=l2186 lab=crb}
C {lab_pin.sym} 360 2230 0 0 {name=l2187 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2200 0 0 {name=CRb5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2170 0 0 {name=l2188 lab=crb}
C {lab_pin.sym} 480 2230 0 0 {name=l2189 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CRb6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l2190 lab=crb}
C {lab_pin.sym} 600 2230 0 0 {name=l2191 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2200 0 0 {name=CRb7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=l2192 lab=crb}
C {lab_pin.sym} 720 2230 0 0 {name=l2193 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=CRb8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2170 0 0 {name=l2194 lab=crb}
C {lab_pin.sym} 840 2230 0 0 {name=l2195 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2200 0 0 {name=CRb9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 0 {name=l2196 lab=crb}
C {lab_pin.sym} 960 2230 0 0 {name=l2197 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2200 0 0 {name=CRb10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2170 0 0 {name=l2198 lab=crb}
C {lab_pin.sym} 1080 2230 0 0 {name=l2199 lab=vss}
T {crc: one unit of CR} -300 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2360 0 0 {name=CRc1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2330 0 0 {name=l2200 lab=crc}
C {lab_pin.sym} 0 2390 0 0 {name=l2201 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2360 0 0 {name=CRc2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2330 0 0 {name=l2202 lab=crc}
C {lab_pin.sym} 120 2390 0 0 {name=l2203 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2360 0 0 {name=CRc3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2330 0 0 {name=l2204 lab=crc}
C {lab_pin.sym} 240 2390 0 0 {name=l2205 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2360 0 0 {name=CRc4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2330 0 0 {name=l2206 lab=crc}
C {lab_pin.sym} 360 2390 0 0 {name=l2207 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2360 0 0 {name=CRc5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2330 0 0 {name=l2208 lab=crc}
C {lab_pin.sym} 480 2390 0 0 {name=l2209 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2360 0 0 {name=CRc6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2330 0 0 {name=l2210 lab=crc}
C {lab_pin.sym} 600 2390 0 0 {name=l2211 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2360 0 0 {name=CRc7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2330 0 0 {name=l2212 lab=crc}
C {lab_pin.sym} 720 2390 0 0 {name=l2213 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2360 0 0 {name=CRc8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2330 0 0 {name=l2214 lab=crc}
C {lab_pin.sym} 840 2390 0 0 {name=l2215 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2360 0 0 {name=CRc9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2330 0 0 {name=l2216 lab=crc}
C {lab_pin.sym} 960 2390 0 0 {name=l2217 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2360 0 0 {name=CRc10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2330 0 0 {name=l2218 lab=crc}
C {lab_pin.sym} 1080 2390 0 0 {name=l2219 lab=vss}
T {crd: one unit of CR} -300 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2520 0 0 {name=CRd1 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l2220 lab=crd}
C {lab_pin.sym} 0 2550 0 0 {name=l2221 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2520 0 0 {name=CRd2 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2490 0 0 {name=l2222 lab=crd}
C {lab_pin.sym} 120 2550 0 0 {name=l2223 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2520 0 0 {name=CRd3 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2490 0 0 {name=l2224 lab=crd}
C {lab_pin.sym} 240 2550 0 0 {name=l2225 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2520 0 0 {name=CRd4 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2490 0 0 {name=l2226 lab=crd}
C {lab_pin.sym} 360 2550 0 0 {name=l2227 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2520 0 0 {name=CRd5 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2490 0 0 {name=l2228 lab=crd}
C {lab_pin.sym} 480 2550 0 0 {name=l2229 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2520 0 0 {name=CRd6 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2490 0 0 {name=l2230 lab=crd}
C {lab_pin.sym} 600 2550 0 0 {name=l2231 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2520 0 0 {name=CRd7 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2490 0 0 {name=l2232 lab=crd}
C {lab_pin.sym} 720 2550 0 0 {name=l2233 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2520 0 0 {name=CRd8 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2490 0 0 {name=l2234 lab=crd}
C {lab_pin.sym} 840 2550 0 0 {name=l2235 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2520 0 0 {name=CRd9 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2490 0 0 {name=l2236 lab=crd}
C {lab_pin.sym} 960 2550 0 0 {name=l2237 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 2520 0 0 {name=CRd10 model=cap_cmim w=7.05e-6 l=7.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 2490 0 0 {name=l2238 lab=crd}
C {lab_pin.sym} 1080 2550 0 0 {name=l2239 lab=vss}
