v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* csbpf.sch             second complex charge-sharing filter
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=i2p}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=i2n}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=q2p}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=q2n}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=r1}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=r2}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=r3}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=r4}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=hold}
C {ipin.sym} -700 -60 0 0 {name=p11 lab=vrest}
C {iopin.sym} -700 -40 0 0 {name=p10 lab=vss}
T {rotation switches: during r1 cra sits on the I+ node, and each r step moves every CR one branch on (I+, Q+, I-, Q-)} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MRa1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l11 lab=cra}
C {lab_pin.sym} -20 -400 0 1 {name=l12 lab=r1}
C {lab_pin.sym} 20 -370 0 0 {name=l13 lab=i2p}
C {lab_pin.sym} 20 -400 0 0 {name=l14 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 40 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MRa2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l15 lab=cra}
C {lab_pin.sym} 280 -400 0 1 {name=l16 lab=r2}
C {lab_pin.sym} 320 -370 0 0 {name=l17 lab=q2p}
C {lab_pin.sym} 320 -400 0 0 {name=l18 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 340 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MRa3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l19 lab=cra}
C {lab_pin.sym} 580 -400 0 1 {name=l20 lab=r3}
C {lab_pin.sym} 620 -370 0 0 {name=l21 lab=i2n}
C {lab_pin.sym} 620 -400 0 0 {name=l22 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 640 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MRa4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l23 lab=cra}
C {lab_pin.sym} 880 -400 0 1 {name=l24 lab=r4}
C {lab_pin.sym} 920 -370 0 0 {name=l25 lab=q2n}
C {lab_pin.sym} 920 -400 0 0 {name=l26 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 940 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MRb1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l27 lab=crb}
C {lab_pin.sym} 1180 -400 0 1 {name=l28 lab=r1}
C {lab_pin.sym} 1220 -370 0 0 {name=l29 lab=q2p}
C {lab_pin.sym} 1220 -400 0 0 {name=l30 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 1240 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MRb2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l31 lab=crb}
C {lab_pin.sym} 1480 -400 0 1 {name=l32 lab=r2}
C {lab_pin.sym} 1520 -370 0 0 {name=l33 lab=i2n}
C {lab_pin.sym} 1520 -400 0 0 {name=l34 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 1540 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MRb3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l35 lab=crb}
C {lab_pin.sym} 1780 -400 0 1 {name=l36 lab=r3}
C {lab_pin.sym} 1820 -370 0 0 {name=l37 lab=q2n}
C {lab_pin.sym} 1820 -400 0 0 {name=l38 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 1840 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MRb4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l39 lab=crb}
C {lab_pin.sym} 2080 -400 0 1 {name=l40 lab=r4}
C {lab_pin.sym} 2120 -370 0 0 {name=l41 lab=i2p}
C {lab_pin.sym} 2120 -400 0 0 {name=l42 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 2140 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MRc1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l43 lab=crc}
C {lab_pin.sym} -20 -100 0 1 {name=l44 lab=r1}
C {lab_pin.sym} 20 -70 0 0 {name=l45 lab=i2n}
C {lab_pin.sym} 20 -100 0 0 {name=l46 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MRc2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l47 lab=crc}
C {lab_pin.sym} 280 -100 0 1 {name=l48 lab=r2}
C {lab_pin.sym} 320 -70 0 0 {name=l49 lab=q2n}
C {lab_pin.sym} 320 -100 0 0 {name=l50 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MRc3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l51 lab=crc}
C {lab_pin.sym} 580 -100 0 1 {name=l52 lab=r3}
C {lab_pin.sym} 620 -70 0 0 {name=l53 lab=i2p}
C {lab_pin.sym} 620 -100 0 0 {name=l54 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MRc4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l55 lab=crc}
C {lab_pin.sym} 880 -100 0 1 {name=l56 lab=r4}
C {lab_pin.sym} 920 -70 0 0 {name=l57 lab=q2p}
C {lab_pin.sym} 920 -100 0 0 {name=l58 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 940 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MRd1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l59 lab=crd}
C {lab_pin.sym} 1180 -100 0 1 {name=l60 lab=r1}
C {lab_pin.sym} 1220 -70 0 0 {name=l61 lab=q2n}
C {lab_pin.sym} 1220 -100 0 0 {name=l62 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 1240 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MRd2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l63 lab=crd}
C {lab_pin.sym} 1480 -100 0 1 {name=l64 lab=r2}
C {lab_pin.sym} 1520 -70 0 0 {name=l65 lab=i2p}
C {lab_pin.sym} 1520 -100 0 0 {name=l66 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 1540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MRd3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l67 lab=crd}
C {lab_pin.sym} 1780 -100 0 1 {name=l68 lab=r3}
C {lab_pin.sym} 1820 -70 0 0 {name=l69 lab=q2p}
C {lab_pin.sym} 1820 -100 0 0 {name=l70 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 1840 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MRd4 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l71 lab=crd}
C {lab_pin.sym} 2080 -100 0 1 {name=l72 lab=r4}
C {lab_pin.sym} 2120 -70 0 0 {name=l73 lab=i2n}
C {lab_pin.sym} 2120 -100 0 0 {name=l74 lab=vss}
T {2.5u: 420 ohm at ss_hot, so charge sharing takes 0.2 ns of the 2.3 ns cycle} 2140 -110 0 0 0.15 0.15 {}
T {hold switches} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MHi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l75 lab=i2p}
C {lab_pin.sym} -20 300 0 1 {name=l76 lab=hold}
C {lab_pin.sym} 20 330 0 0 {name=l77 lab=vrest}
C {lab_pin.sym} 20 300 0 0 {name=l78 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MHq2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l79 lab=q2p}
C {lab_pin.sym} 280 300 0 1 {name=l80 lab=hold}
C {lab_pin.sym} 320 330 0 0 {name=l81 lab=vrest}
C {lab_pin.sym} 320 300 0 0 {name=l82 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MHi2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l83 lab=i2n}
C {lab_pin.sym} 580 300 0 1 {name=l84 lab=hold}
C {lab_pin.sym} 620 330 0 0 {name=l85 lab=vrest}
C {lab_pin.sym} 620 300 0 0 {name=l86 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MHq2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l87 lab=q2n}
C {lab_pin.sym} 880 300 0 1 {name=l88 lab=hold}
C {lab_pin.sym} 920 330 0 0 {name=l89 lab=vrest}
C {lab_pin.sym} 920 300 0 0 {name=l90 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 940 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MHcra l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l91 lab=cra}
C {lab_pin.sym} 1180 300 0 1 {name=l92 lab=hold}
C {lab_pin.sym} 1220 330 0 0 {name=l93 lab=vrest}
C {lab_pin.sym} 1220 300 0 0 {name=l94 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MHcrb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l95 lab=crb}
C {lab_pin.sym} 1480 300 0 1 {name=l96 lab=hold}
C {lab_pin.sym} 1520 330 0 0 {name=l97 lab=vrest}
C {lab_pin.sym} 1520 300 0 0 {name=l98 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 1540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MHcrc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l99 lab=crc}
C {lab_pin.sym} 1780 300 0 1 {name=l100 lab=hold}
C {lab_pin.sym} 1820 330 0 0 {name=l101 lab=vrest}
C {lab_pin.sym} 1820 300 0 0 {name=l102 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 1840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MHcrd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l103 lab=crd}
C {lab_pin.sym} 2080 300 0 1 {name=l104 lab=hold}
C {lab_pin.sym} 2120 330 0 0 {name=l105 lab=vrest}
C {lab_pin.sym} 2120 300 0 0 {name=l106 lab=vss}
T {1u: rests its node at vrest within the hold time, little leakage when off} 2140 290 0 0 0.15 0.15 {}
T {estimated wire loads} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=Cwi2p model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l107 lab=i2p}
C {lab_pin.sym} 0 730 0 0 {name=l108 lab=vss}
T {estimated wire load} 40 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 250 700 0 0 {name=Cwq2p model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 250 670 0 0 {name=l109 lab=q2p}
C {lab_pin.sym} 250 730 0 0 {name=l110 lab=vss}
T {estimated wire load} 290 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=Cwi2n model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l111 lab=i2n}
C {lab_pin.sym} 500 730 0 0 {name=l112 lab=vss}
T {estimated wire load} 540 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 700 0 0 {name=Cwq2n model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 750 670 0 0 {name=l113 lab=q2n}
C {lab_pin.sym} 750 730 0 0 {name=l114 lab=vss}
T {estimated wire load} 790 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=Cwcra model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l115 lab=cra}
C {lab_pin.sym} 1000 730 0 0 {name=l116 lab=vss}
T {estimated wire load} 1040 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 700 0 0 {name=Cwcrb model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1250 670 0 0 {name=l117 lab=crb}
C {lab_pin.sym} 1250 730 0 0 {name=l118 lab=vss}
T {estimated wire load} 1290 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=Cwcrc model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l119 lab=crc}
C {lab_pin.sym} 1500 730 0 0 {name=l120 lab=vss}
T {estimated wire load} 1540 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1750 700 0 0 {name=Cwcrd model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1750 670 0 0 {name=l121 lab=crd}
C {lab_pin.sym} 1750 730 0 0 {name=l122 lab=vss}
T {estimated wire load} 1790 690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Cwr1 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l123 lab=r1}
C {lab_pin.sym} 0 930 0 0 {name=l124 lab=vss}
T {estimated wire load} 40 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 250 900 0 0 {name=Cwr2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 250 870 0 0 {name=l125 lab=r2}
C {lab_pin.sym} 250 930 0 0 {name=l126 lab=vss}
T {estimated wire load} 290 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=Cwr3 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l127 lab=r3}
C {lab_pin.sym} 500 930 0 0 {name=l128 lab=vss}
T {estimated wire load} 540 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 900 0 0 {name=Cwr4 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 750 870 0 0 {name=l129 lab=r4}
C {lab_pin.sym} 750 930 0 0 {name=l130 lab=vss}
T {estimated wire load} 790 890 0 0 0.15 0.15 {}
T {history capacitors CH, 7 units of 5.8u x 5.8u per branch, each unit its own instance, bottom plate (MINUS) on vss} 0 1220 0 0 0.3 0.3 {}
T {rotating capacitors CR, 9 units each. 9:7 with the 500 fF ADC load, gm_if output and wiring on CH2 puts the own pole near 28.5 MHz at tt, a little above the first so that the strip centres on 27.12 MHz, and the small CR2 gives stage 2 its gain. The top plate (PLUS) rotates and the bottom plate stays on vss, so the larger} 0 1930 0 0 0.3 0.3 {}
T {bottom-plate parasitic is shorted and never carries charge from one branch to the next} 0 1960 0 0 0.3 0.3 {}
T {i2p: one unit of CH} -300 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CHp1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l2000 lab=i2p}
C {lab_pin.sym} 0 1330 0 0 {name=l2001 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1300 0 0 {name=CHp2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l2002 lab=i2p}
C {lab_pin.sym} 120 1330 0 0 {name=l2003 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1300 0 0 {name=CHp3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 0 {name=l2004 lab=i2p}
C {lab_pin.sym} 240 1330 0 0 {name=l2005 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1300 0 0 {name=CHp4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1270 0 0 {name=l2006 lab=i2p}
C {lab_pin.sym} 360 1330 0 0 {name=l2007 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1300 0 0 {name=CHp5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l2008 lab=i2p}
C {lab_pin.sym} 480 1330 0 0 {name=l2009 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CHp6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l2010 lab=i2p}
C {lab_pin.sym} 600 1330 0 0 {name=l2011 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=CHp7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l2012 lab=i2p}
C {lab_pin.sym} 720 1330 0 0 {name=l2013 lab=vss}
T {q2p: one unit of CH} -300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=CHqp1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l2014 lab=q2p}
C {lab_pin.sym} 0 1490 0 0 {name=l2015 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1460 0 0 {name=CHqp2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l2016 lab=q2p}
C {lab_pin.sym} 120 1490 0 0 {name=l2017 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1460 0 0 {name=CHqp3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1430 0 0 {name=l2018 lab=q2p}
C {lab_pin.sym} 240 1490 0 0 {name=l2019 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1460 0 0 {name=CHqp4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1430 0 0 {name=l2020 lab=q2p}
C {lab_pin.sym} 360 1490 0 0 {name=l2021 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1460 0 0 {name=CHqp5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1430 0 0 {name=l2022 lab=q2p}
C {lab_pin.sym} 480 1490 0 0 {name=l2023 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1460 0 0 {name=CHqp6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1430 0 0 {name=l2024 lab=q2p}
C {lab_pin.sym} 600 1490 0 0 {name=l2025 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1460 0 0 {name=CHqp7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1430 0 0 {name=l2026 lab=q2p}
C {lab_pin.sym} 720 1490 0 0 {name=l2027 lab=vss}
T {i2n: one unit of CH} -300 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=CHn1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l2028 lab=i2n}
C {lab_pin.sym} 0 1650 0 0 {name=l2029 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1620 0 0 {name=CHn2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1590 0 0 {name=l2030 lab=i2n}
C {lab_pin.sym} 120 1650 0 0 {name=l2031 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1620 0 0 {name=CHn3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1590 0 0 {name=l2032 lab=i2n}
C {lab_pin.sym} 240 1650 0 0 {name=l2033 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1620 0 0 {name=CHn4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1590 0 0 {name=l2034 lab=i2n}
C {lab_pin.sym} 360 1650 0 0 {name=l2035 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1620 0 0 {name=CHn5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1590 0 0 {name=l2036 lab=i2n}
C {lab_pin.sym} 480 1650 0 0 {name=l2037 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1620 0 0 {name=CHn6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1590 0 0 {name=l2038 lab=i2n}
C {lab_pin.sym} 600 1650 0 0 {name=l2039 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1620 0 0 {name=CHn7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l2040 lab=i2n}
C {lab_pin.sym} 720 1650 0 0 {name=l2041 lab=vss}
T {q2n: one unit of CH} -300 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1780 0 0 {name=CHqn1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1750 0 0 {name=l2042 lab=q2n}
C {lab_pin.sym} 0 1810 0 0 {name=l2043 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1780 0 0 {name=CHqn2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1750 0 0 {name=l2044 lab=q2n}
C {lab_pin.sym} 120 1810 0 0 {name=l2045 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1780 0 0 {name=CHqn3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1750 0 0 {name=l2046 lab=q2n}
C {lab_pin.sym} 240 1810 0 0 {name=l2047 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1780 0 0 {name=CHqn4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1750 0 0 {name=l2048 lab=q2n}
C {lab_pin.sym} 360 1810 0 0 {name=l2049 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1780 0 0 {name=CHqn5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1750 0 0 {name=l2050 lab=q2n}
C {lab_pin.sym} 480 1810 0 0 {name=l2051 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1780 0 0 {name=CHqn6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1750 0 0 {name=l2052 lab=q2n}
C {lab_pin.sym} 600 1810 0 0 {name=l2053 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1780 0 0 {name=CHqn7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1750 0 0 {name=l2054 lab=q2n}
C {lab_pin.sym} 720 1810 0 0 {name=l2055 lab=vss}
T {cra: one unit of CR} -300 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2040 0 0 {name=CRa1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2010 0 0 {name=l2056 lab=cra}
C {lab_pin.sym} 0 2070 0 0 {name=l2057 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2040 0 0 {name=CRa2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2010 0 0 {name=l2058 lab=cra}
C {lab_pin.sym} 120 2070 0 0 {name=l2059 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2040 0 0 {name=CRa3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2010 0 0 {name=l2060 lab=cra}
C {lab_pin.sym} 240 2070 0 0 {name=l2061 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2040 0 0 {name=CRa4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2010 0 0 {name=l2062 lab=cra}
C {lab_pin.sym} 360 2070 0 0 {name=l2063 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2040 0 0 {name=CRa5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2010 0 0 {name=l2064 lab=cra}
C {lab_pin.sym} 480 2070 0 0 {name=l2065 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2040 0 0 {name=CRa6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2010 0 0 {name=l2066 lab=cra}
C {lab_pin.sym} 600 2070 0 0 {name=l2067 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2040 0 0 {name=CRa7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2010 0 0 {name=l2068 lab=cra}
C {lab_pin.sym} 720 2070 0 0 {name=l2069 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2040 0 0 {name=CRa8 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2010 0 0 {name=l2070 lab=cra}
C {lab_pin.sym} 840 2070 0 0 {name=l2071 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2040 0 0 {name=CRa9 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2010 0 0 {name=l2072 lab=cra}
C {lab_pin.sym} 960 2070 0 0 {name=l2073 lab=vss}
T {crb: one unit of CR} -300 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CRb1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l2074 lab=crb}
C {lab_pin.sym} 0 2230 0 0 {name=l2075 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2200 0 0 {name=CRb2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 0 {name=l2076 lab=crb}
C {lab_pin.sym} 120 2230 0 0 {name=l2077 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2200 0 0 {name=CRb3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l2078 lab=crb}
C {lab_pin.sym} 240 2230 0 0 {name=l2079 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2200 0 0 {name=CRb4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2170 0 0 {name=l2080 lab=crb}
C {lab_pin.sym} 360 2230 0 0 {name=l2081 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2200 0 0 {name=CRb5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2170 0 0 {name=l2082 lab=crb}
C {lab_pin.sym} 480 2230 0 0 {name=l2083 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CRb6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l2084 lab=crb}
C {lab_pin.sym} 600 2230 0 0 {name=l2085 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2200 0 0 {name=CRb7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=l2086 lab=crb}
C {lab_pin.sym} 720 2230 0 0 {name=l2087 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=CRb8 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2170 0 0 {name=l2088 lab=crb}
C {lab_pin.sym} 840 2230 0 0 {name=l2089 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2200 0 0 {name=CRb9 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 0 {name=l2090 lab=crb}
C {lab_pin.sym} 960 2230 0 0 {name=l2091 lab=vss}
T {crc: one unit of CR} -300 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2360 0 0 {name=CRc1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2330 0 0 {name=l2092 lab=crc}
C {lab_pin.sym} 0 2390 0 0 {name=l2093 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2360 0 0 {name=CRc2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2330 0 0 {name=l2094 lab=crc}
C {lab_pin.sym} 120 2390 0 0 {name=l2095 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2360 0 0 {name=CRc3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2330 0 0 {name=l2096 lab=crc}
C {lab_pin.sym} 240 2390 0 0 {name=l2097 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2360 0 0 {name=CRc4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2330 0 0 {name=l2098 lab=crc}
C {lab_pin.sym} 360 2390 0 0 {name=l2099 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2360 0 0 {name=CRc5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2330 0 0 {name=l2100 lab=crc}
C {lab_pin.sym} 480 2390 0 0 {name=l2101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2360 0 0 {name=CRc6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2330 0 0 {name=l2102 lab=crc}
C {lab_pin.sym} 600 2390 0 0 {name=l2103 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2360 0 0 {name=CRc7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2330 0 0 {name=l2104 lab=crc}
C {lab_pin.sym} 720 2390 0 0 {name=l2105 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2360 0 0 {name=CRc8 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2330 0 0 {name=l2106 lab=crc}
C {lab_pin.sym} 840 2390 0 0 {name=l2107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2360 0 0 {name=CRc9 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2330 0 0 {name=l2108 lab=crc}
C {lab_pin.sym} 960 2390 0 0 {name=l2109 lab=vss}
T {crd: one unit of CR} -300 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2520 0 0 {name=CRd1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l2110 lab=crd}
C {lab_pin.sym} 0 2550 0 0 {name=l2111 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 2520 0 0 {name=CRd2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2490 0 0 {name=l2112 lab=crd}
C {lab_pin.sym} 120 2550 0 0 {name=l2113 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 2520 0 0 {name=CRd3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2490 0 0 {name=l2114 lab=crd}
C {lab_pin.sym} 240 2550 0 0 {name=l2115 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2520 0 0 {name=CRd4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2490 0 0 {name=l2116 lab=crd}
C {lab_pin.sym} 360 2550 0 0 {name=l2117 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2520 0 0 {name=CRd5 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2490 0 0 {name=l2118 lab=crd}
C {lab_pin.sym} 480 2550 0 0 {name=l2119 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2520 0 0 {name=CRd6 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2490 0 0 {name=l2120 lab=crd}
C {lab_pin.sym} 600 2550 0 0 {name=l2121 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2520 0 0 {name=CRd7 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2490 0 0 {name=l2122 lab=crd}
C {lab_pin.sym} 720 2550 0 0 {name=l2123 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2520 0 0 {name=CRd8 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2490 0 0 {name=l2124 lab=crd}
C {lab_pin.sym} 840 2550 0 0 {name=l2125 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2520 0 0 {name=CRd9 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2490 0 0 {name=l2126 lab=crd}
C {lab_pin.sym} 960 2550 0 0 {name=l2127 lab=vss}
