v {xschem version=3.4.6 file_version=1.2
* ------------------------------------------------------------------------------
* lnta.sch                  RF preamp, shaping and transconductor
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=rf_in}
C {opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=hold}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -400 0 1 {name=p6 lab=vdds}
C {iopin.sym} -400 -360 0 1 {name=p7 lab=vss}
T {Hold phases} -60 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mhn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=holdb}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {inverts hold for the PMOS switches} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -430 0 0 {name=Mhp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -400 0 1 {name=l5 lab=holdb}
C {lab_pin.sym} -20 -430 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 20 -460 0 1 {name=l7 lab=vdds}
C {lab_pin.sym} 20 -430 0 1 {name=l8 lab=vdds}
T {inverts hold for the PMOS switches} 70 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=Mhin l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=holdbuf}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=vss}
T {buffers hold for the NMOS switches} 70 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=Mhip l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l13 lab=holdbuf}
C {lab_pin.sym} -20 -90 0 0 {name=l14 lab=holdb}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=vdds}
C {lab_pin.sym} 20 -90 0 1 {name=l16 lab=vdds}
T {buffers hold for the NMOS switches} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=Rsi w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 1 {name=l17 lab=holdbuf}
C {lab_pin.sym} 0 110 0 1 {name=l18 lab=holdn}
T {2.6 kohm with Mcsi, 3 ns release edge} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mcsi l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=vdds}
C {lab_pin.sym} -20 250 0 0 {name=l20 lab=holdn}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=vdds}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=vdds}
T {AC ground of holdn, keeps the switch gates quiet} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=Rsb w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 1 {name=l23 lab=holdb}
C {lab_pin.sym} 0 450 0 1 {name=l24 lab=holdp}
T {2.6 kohm with Mcsb, 3 ns release edge} 70 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 590 0 0 {name=Mcsb l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 560 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 590 0 0 {name=l26 lab=holdp}
C {lab_pin.sym} 20 620 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 590 0 1 {name=l28 lab=vss}
T {AC ground of holdp, keeps the switch gates quiet} 70 570 0 0 0.2 0.2 {}
T {Late release} 500 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 560 -600 0 0 {name=Rdl w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -630 0 1 {name=l29 lab=holdb}
C {lab_pin.sym} 560 -570 0 1 {name=l30 lab=delay}
T {160 kohm, late falls about 35 ns after hold} 630 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -430 0 0 {name=Mcdl l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -460 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 -430 0 0 {name=l32 lab=delay}
C {lab_pin.sym} 580 -400 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 580 -430 0 1 {name=l34 lab=vss}
T {0.3 pF delay capacitor} 630 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=Mrdl l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -290 0 1 {name=l35 lab=delay}
C {lab_pin.sym} 540 -260 0 0 {name=l36 lab=hold}
C {lab_pin.sym} 580 -230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 580 -260 0 1 {name=l38 lab=vss}
T {resets the delay while hold is high} 630 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -90 0 0 {name=Mh2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 1 {name=l39 lab=late}
C {lab_pin.sym} 540 -90 0 0 {name=l40 lab=delay}
C {lab_pin.sym} 580 -60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 580 -90 0 1 {name=l42 lab=vss}
T {late falls as delay crosses mid-rail} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 80 0 0 {name=Mh2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 110 0 1 {name=l43 lab=late}
C {lab_pin.sym} 540 80 0 0 {name=l44 lab=delay}
C {lab_pin.sym} 580 50 0 1 {name=l45 lab=vdds}
C {lab_pin.sym} 580 80 0 1 {name=l46 lab=vdds}
T {late falls as delay crosses mid-rail} 630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 250 0 0 {name=Mh2bn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l47 lab=lateb}
C {lab_pin.sym} 540 250 0 0 {name=l48 lab=late}
C {lab_pin.sym} 580 280 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 580 250 0 1 {name=l50 lab=vss}
T {inverts late for the PMOS switches} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 420 0 0 {name=Mh2bp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 1 {name=l51 lab=lateb}
C {lab_pin.sym} 540 420 0 0 {name=l52 lab=late}
C {lab_pin.sym} 580 390 0 1 {name=l53 lab=vdds}
C {lab_pin.sym} 580 420 0 1 {name=l54 lab=vdds}
T {inverts late for the PMOS switches} 630 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 590 0 0 {name=Mh2in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 560 0 1 {name=l55 lab=latebuf}
C {lab_pin.sym} 540 590 0 0 {name=l56 lab=lateb}
C {lab_pin.sym} 580 620 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 580 590 0 1 {name=l58 lab=vss}
T {buffers late for the NMOS switches} 630 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 760 0 0 {name=Mh2ip l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 790 0 1 {name=l59 lab=latebuf}
C {lab_pin.sym} 540 760 0 0 {name=l60 lab=lateb}
C {lab_pin.sym} 580 730 0 1 {name=l61 lab=vdds}
C {lab_pin.sym} 580 760 0 1 {name=l62 lab=vdds}
T {buffers late for the NMOS switches} 630 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -600 0 0 {name=Rs2i w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 0 1 {name=l63 lab=latebuf}
C {lab_pin.sym} 1120 -570 0 1 {name=l64 lab=laten}
T {5.2 kohm with Mcs2i, 4 ns release edge} 1190 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -430 0 0 {name=Mcs2i l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -400 0 1 {name=l65 lab=vdds}
C {lab_pin.sym} 1100 -430 0 0 {name=l66 lab=laten}
C {lab_pin.sym} 1140 -460 0 1 {name=l67 lab=vdds}
C {lab_pin.sym} 1140 -430 0 1 {name=l68 lab=vdds}
T {AC ground of laten} 1190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -260 0 0 {name=Rs2b w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -290 0 1 {name=l69 lab=lateb}
C {lab_pin.sym} 1120 -230 0 1 {name=l70 lab=latep}
T {5.2 kohm with Mcs2b, 4 ns release edge} 1190 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -90 0 0 {name=Mcs2b l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -120 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 -90 0 0 {name=l72 lab=latep}
C {lab_pin.sym} 1140 -60 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1140 -90 0 1 {name=l74 lab=vss}
T {AC ground of latep} 1190 -110 0 0 0.2 0.2 {}
T {Preamp} 1620 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -600 0 0 {name=Mb1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -570 0 1 {name=l75 lab=vnp}
C {lab_pin.sym} 1660 -600 0 0 {name=l76 lab=pbias}
C {lab_pin.sym} 1700 -630 0 1 {name=l77 lab=vdds}
C {lab_pin.sym} 1700 -600 0 1 {name=l78 lab=vdds}
T {pbias copy, 58 uA} 1750 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -430 0 0 {name=Md1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -460 0 1 {name=l79 lab=vnp}
C {lab_pin.sym} 1660 -430 0 0 {name=l80 lab=vnp}
C {lab_pin.sym} 1700 -400 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1700 -430 0 1 {name=l82 lab=vss}
T {Mn1 density, sets 1.5 mA} 1750 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -260 0 0 {name=Ccn1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -290 0 1 {name=l83 lab=rf_in}
C {lab_pin.sym} 1680 -230 0 1 {name=l84 lab=gn1}
T {10x the Mn1 gate} 1750 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -90 0 0 {name=Ccp1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -120 0 1 {name=l85 lab=rf_in}
C {lab_pin.sym} 1680 -60 0 1 {name=l86 lab=gp1}
T {10x the Mp1 gate} 1750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 80 0 0 {name=Mn1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 50 0 1 {name=l87 lab=pre}
C {lab_pin.sym} 1660 80 0 0 {name=l88 lab=gn1}
C {lab_pin.sym} 1700 110 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1700 80 0 1 {name=l90 lab=vss}
T {about 19 mS for the 50 ohm match} 1750 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 250 0 0 {name=Mp1 l=0.13u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 280 0 1 {name=l91 lab=pre}
C {lab_pin.sym} 1660 250 0 0 {name=l92 lab=gp1}
C {lab_pin.sym} 1700 220 0 1 {name=l93 lab=vdds}
C {lab_pin.sym} 1700 250 0 1 {name=l94 lab=vdds}
T {about 14 mS, same current} 1750 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 420 0 0 {name=Rf w=4u l=106u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 390 0 1 {name=l95 lab=pre}
C {lab_pin.sym} 1680 450 0 1 {name=l96 lab=rft}
T {feedback, 185 ohm, +3100 ppm/K} 1750 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 590 0 0 {name=Rft w=15u l=2.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 560 0 1 {name=l97 lab=rft}
C {lab_pin.sym} 1680 620 0 1 {name=l98 lab=rf_in}
T {245 ohm, cancels the rsil TC} 1750 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 760 0 0 {name=Rbn1 w=0.5u l=2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 730 0 1 {name=l99 lab=gn1}
C {lab_pin.sym} 1680 790 0 1 {name=l100 lab=vnp}
T {5.4 kohm, high-pass near 22 MHz, rejects the rf_in recharge} 1750 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2240 -600 0 0 {name=Rfb1 w=0.5u l=3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -630 0 1 {name=l101 lab=pre}
C {lab_pin.sym} 2240 -570 0 1 {name=l102 lab=gp1}
T {8 kohm, fast DC loop holds pre while rf_in recharges} 2310 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -430 0 0 {name=Sn1n l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -460 0 1 {name=l103 lab=gn1}
C {lab_pin.sym} 2220 -430 0 0 {name=l104 lab=holdn}
C {lab_pin.sym} 2260 -400 0 1 {name=l105 lab=vnp}
C {lab_pin.sym} 2260 -430 0 1 {name=l106 lab=vss}
T {6.5 um against 8 um PMOS, release charges cancel} 2310 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -260 0 0 {name=Sn1p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -230 0 1 {name=l107 lab=gn1}
C {lab_pin.sym} 2220 -260 0 0 {name=l108 lab=holdp}
C {lab_pin.sym} 2260 -290 0 1 {name=l109 lab=vnp}
C {lab_pin.sym} 2260 -260 0 1 {name=l110 lab=vnp}
T {well at vnp, no junction leak into gn1} 2310 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -90 0 0 {name=Sp1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -120 0 1 {name=l111 lab=gp1}
C {lab_pin.sym} 2220 -90 0 0 {name=l112 lab=holdn}
C {lab_pin.sym} 2260 -60 0 1 {name=l113 lab=pre}
C {lab_pin.sym} 2260 -90 0 1 {name=l114 lab=vss}
T {hold ties gp1 to pre, the level of the DC loop} 2310 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 80 0 0 {name=Sp1p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 110 0 1 {name=l115 lab=gp1}
C {lab_pin.sym} 2220 80 0 0 {name=l116 lab=holdp}
C {lab_pin.sym} 2260 50 0 1 {name=l117 lab=pre}
C {lab_pin.sym} 2260 80 0 1 {name=l118 lab=vdds}
T {hold ties gp1 to pre, the level of the DC loop} 2310 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 250 0 0 {name=Srn l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 220 0 1 {name=l119 lab=rf_in}
C {lab_pin.sym} 2220 250 0 0 {name=l120 lab=holdn}
C {lab_pin.sym} 2260 280 0 1 {name=l121 lab=pre}
C {lab_pin.sym} 2260 250 0 1 {name=l122 lab=vss}
T {60 um, charges the off-chip 100 pF within hold} 2310 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 420 0 0 {name=Srp l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l123 lab=rf_in}
C {lab_pin.sym} 2220 420 0 0 {name=l124 lab=holdp}
C {lab_pin.sym} 2260 390 0 1 {name=l125 lab=pre}
C {lab_pin.sym} 2260 420 0 1 {name=l126 lab=vdds}
T {60 um, charges the off-chip 100 pF within hold} 2310 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 590 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2240 560 0 1 {name=l127 lab=rf_in}
C {lab_pin.sym} 2240 620 0 1 {name=l128 lab=vss}
T {estimated wire load, pad route} 2310 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 760 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 730 0 1 {name=l129 lab=pre}
C {lab_pin.sym} 2240 790 0 1 {name=l130 lab=vss}
T {estimated wire load} 2310 740 0 0 0.2 0.2 {}
T {Shaping} 2740 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2800 -600 0 0 {name=Ra w=1u l=1.43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -630 0 1 {name=l131 lab=pre}
C {lab_pin.sym} 2800 -570 0 1 {name=l132 lab=sa}
T {pair 1, 440 ohm} 2870 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -430 0 0 {name=Mka l=2u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -400 0 1 {name=l133 lab=vdds}
C {lab_pin.sym} 2780 -430 0 0 {name=l134 lab=sa}
C {lab_pin.sym} 2820 -460 0 1 {name=l135 lab=vdds}
C {lab_pin.sym} 2820 -430 0 1 {name=l136 lab=vdds}
T {pair 1, 0.6 pF MOS cap tracks the rppd corner} 2870 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -260 0 0 {name=Rb w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -290 0 1 {name=l137 lab=sa}
C {lab_pin.sym} 2800 -230 0 1 {name=l138 lab=sb}
T {pair 1, 3.7 kohm} 2870 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -90 0 0 {name=Mkb l=2u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -60 0 1 {name=l139 lab=vdds}
C {lab_pin.sym} 2780 -90 0 0 {name=l140 lab=sb}
C {lab_pin.sym} 2820 -120 0 1 {name=l141 lab=vdds}
C {lab_pin.sym} 2820 -90 0 1 {name=l142 lab=vdds}
T {pair 1, 60 fF plus the follower gate} 2870 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 80 0 0 {name=Rc w=1u l=0.95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 50 0 1 {name=l143 lab=sf1}
C {lab_pin.sym} 2800 110 0 1 {name=l144 lab=sc}
T {pair 2, 320 ohm} 2870 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=Mkc l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2780 250 0 0 {name=l146 lab=sc}
C {lab_pin.sym} 2820 280 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2820 250 0 1 {name=l148 lab=vss}
T {pair 2, 0.9 pF, NMOS because sc sits low} 2870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 420 0 0 {name=Rd w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 390 0 1 {name=l149 lab=sc}
C {lab_pin.sym} 2800 450 0 1 {name=l150 lab=sd}
T {pair 2, 2.7 kohm} 2870 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 590 0 0 {name=Mkd l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 560 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2780 590 0 0 {name=l152 lab=sd}
C {lab_pin.sym} 2820 620 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2820 590 0 1 {name=l154 lab=vss}
T {pair 2, with the follower gate} 2870 570 0 0 0.2 0.2 {}
T {Follower bias} 3300 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -600 0 0 {name=Mbf l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -630 0 1 {name=l155 lab=vpf}
C {lab_pin.sym} 3340 -600 0 0 {name=l156 lab=nbias}
C {lab_pin.sym} 3380 -570 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 3380 -600 0 1 {name=l158 lab=vss}
T {nbias copy, 58 uA} 3430 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -430 0 0 {name=Mdf l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -400 0 1 {name=l159 lab=vpf}
C {lab_pin.sym} 3340 -430 0 0 {name=l160 lab=vpf}
C {lab_pin.sym} 3380 -460 0 1 {name=l161 lab=vdds}
C {lab_pin.sym} 3380 -430 0 1 {name=l162 lab=vdds}
T {local diode keeps pbias light} 3430 -450 0 0 0.2 0.2 {}
T {Follower 1} 3860 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3920 -600 0 0 {name=Ccf1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 1 {name=l163 lab=sb}
C {lab_pin.sym} 3920 -570 0 1 {name=l164 lab=gf1}
T {0.86 pF, 7x the follower gate} 3990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3920 -430 0 0 {name=Rgf1 w=0.5u l=37u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 -460 0 1 {name=l165 lab=gf1}
C {lab_pin.sym} 3920 -400 0 1 {name=l166 lab=vss}
T {gate bias at vss, high-pass near 2 MHz} 3990 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -260 0 0 {name=Sgf1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -290 0 1 {name=l167 lab=gf1}
C {lab_pin.sym} 3900 -260 0 0 {name=l168 lab=holdn}
C {lab_pin.sym} 3940 -230 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3940 -260 0 1 {name=l170 lab=vss}
T {hold grounds the gate} 3990 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -90 0 0 {name=Dgf1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -120 0 1 {name=l171 lab=gf1}
C {lab_pin.sym} 3900 -90 0 0 {name=l172 lab=holdp}
C {lab_pin.sym} 3940 -60 0 1 {name=l173 lab=gf1}
C {lab_pin.sym} 3940 -90 0 1 {name=l174 lab=vss}
T {half-size dummy takes back the charge of Sgf1} 3990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 80 0 0 {name=Mf1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 110 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3900 80 0 0 {name=l176 lab=gf1}
C {lab_pin.sym} 3940 50 0 1 {name=l177 lab=sf1}
C {lab_pin.sym} 3940 80 0 1 {name=l178 lab=sf1}
T {follower, well at source, 6 mS} 3990 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 250 0 0 {name=Mfs1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 280 0 1 {name=l179 lab=sf1}
C {lab_pin.sym} 3900 250 0 0 {name=l180 lab=vpf}
C {lab_pin.sym} 3940 220 0 1 {name=l181 lab=vdds}
C {lab_pin.sym} 3940 250 0 1 {name=l182 lab=vdds}
T {10 copies of Mdf, 0.6 mA} 3990 230 0 0 0.2 0.2 {}
T {Follower 2} 4420 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 4480 -600 0 0 {name=Ccf2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 4480 -630 0 1 {name=l183 lab=sd}
C {lab_pin.sym} 4480 -570 0 1 {name=l184 lab=gf2}
T {0.86 pF, 7x the follower gate} 4550 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4480 -430 0 0 {name=Rgf2 w=0.5u l=37u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 -460 0 1 {name=l185 lab=gf2}
C {lab_pin.sym} 4480 -400 0 1 {name=l186 lab=vss}
T {gate bias at vss, high-pass near 2 MHz} 4550 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -260 0 0 {name=Sgf2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -290 0 1 {name=l187 lab=gf2}
C {lab_pin.sym} 4460 -260 0 0 {name=l188 lab=holdn}
C {lab_pin.sym} 4500 -230 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 4500 -260 0 1 {name=l190 lab=vss}
T {hold grounds the gate} 4550 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -90 0 0 {name=Dgf2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -120 0 1 {name=l191 lab=gf2}
C {lab_pin.sym} 4460 -90 0 0 {name=l192 lab=holdp}
C {lab_pin.sym} 4500 -60 0 1 {name=l193 lab=gf2}
C {lab_pin.sym} 4500 -90 0 1 {name=l194 lab=vss}
T {half-size dummy takes back the charge of Sgf2} 4550 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 80 0 0 {name=Mf2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 110 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 4460 80 0 0 {name=l196 lab=gf2}
C {lab_pin.sym} 4500 50 0 1 {name=l197 lab=sf2}
C {lab_pin.sym} 4500 80 0 1 {name=l198 lab=sf2}
T {follower, well at source, 6 mS} 4550 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 250 0 0 {name=Mfs2 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 280 0 1 {name=l199 lab=sf2}
C {lab_pin.sym} 4460 250 0 0 {name=l200 lab=vpf}
C {lab_pin.sym} 4500 220 0 1 {name=l201 lab=vdds}
C {lab_pin.sym} 4500 250 0 1 {name=l202 lab=vdds}
T {10 copies of Mdf, 0.6 mA} 4550 230 0 0 0.2 0.2 {}
T {Output stage bias} 4980 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 5040 -600 0 0 {name=Rm1 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -630 0 1 {name=l203 lab=vdds}
C {lab_pin.sym} 5040 -570 0 1 {name=l204 lab=vcm}
T {trim level 0.45 vdds for the replica} 5110 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 -430 0 0 {name=Rm2 w=1u l=37.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -460 0 1 {name=l205 lab=vcm}
C {lab_pin.sym} 5040 -400 0 1 {name=l206 lab=vss}
T {trim level 0.45 vdds for the replica} 5110 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -260 0 0 {name=Mcm l=4u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -230 0 1 {name=l207 lab=vdds}
C {lab_pin.sym} 5020 -260 0 0 {name=l208 lab=vcm}
C {lab_pin.sym} 5060 -290 0 1 {name=l209 lab=vdds}
C {lab_pin.sym} 5060 -260 0 1 {name=l210 lab=vdds}
T {decouples vcm, 1.3 pF} 5110 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -90 0 0 {name=Mbo1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -60 0 1 {name=l211 lab=vno}
C {lab_pin.sym} 5020 -90 0 0 {name=l212 lab=pbias}
C {lab_pin.sym} 5060 -120 0 1 {name=l213 lab=vdds}
C {lab_pin.sym} 5060 -90 0 1 {name=l214 lab=vdds}
T {pbias copy, fast enough to settle in hold} 5110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 80 0 0 {name=Mdo1 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 50 0 1 {name=l215 lab=vno}
C {lab_pin.sym} 5020 80 0 0 {name=l216 lab=vno}
C {lab_pin.sym} 5060 110 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 5060 80 0 1 {name=l218 lab=vss}
T {same density as the signal NMOS} 5110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 250 0 0 {name=Mbo2 l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 280 0 1 {name=l219 lab=vbno}
C {lab_pin.sym} 5020 250 0 0 {name=l220 lab=pbias}
C {lab_pin.sym} 5060 220 0 1 {name=l221 lab=vdds}
C {lab_pin.sym} 5060 250 0 1 {name=l222 lab=vdds}
T {2x pbias copy, vbno settles in hold} 5110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5040 420 0 0 {name=Rcno w=1u l=9.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 390 0 1 {name=l223 lab=vbno}
C {lab_pin.sym} 5040 450 0 1 {name=l224 lab=yno}
T {2.6 kohm lifts the NMOS cascode gate by 0.29 V} 5110 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 590 0 0 {name=Mdo2 l=0.13u w=6.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 560 0 1 {name=l225 lab=yno}
C {lab_pin.sym} 5020 590 0 0 {name=l226 lab=yno}
C {lab_pin.sym} 5060 620 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 5060 590 0 1 {name=l228 lab=vss}
T {same density as the signal NMOS} 5110 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 760 0 0 {name=Mdcon l=4u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 730 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 5020 760 0 0 {name=l230 lab=vbno}
C {lab_pin.sym} 5060 790 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 5060 760 0 1 {name=l232 lab=vss}
T {holds the cascode gate at AC ground} 5110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=Mdo3 l=0.13u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -570 0 1 {name=l233 lab=ypo}
C {lab_pin.sym} 5580 -600 0 0 {name=l234 lab=ypo}
C {lab_pin.sym} 5620 -630 0 1 {name=l235 lab=vdds}
C {lab_pin.sym} 5620 -600 0 1 {name=l236 lab=vdds}
T {same density as the signal PMOS} 5670 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 -430 0 0 {name=Rcpo w=1u l=14.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -460 0 1 {name=l237 lab=ypo}
C {lab_pin.sym} 5600 -400 0 1 {name=l238 lab=vbpo}
T {3.9 kohm drops the PMOS cascode gate by 0.36 V} 5670 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -260 0 0 {name=Mbo4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -290 0 1 {name=l239 lab=vbpo}
C {lab_pin.sym} 5580 -260 0 0 {name=l240 lab=nbias}
C {lab_pin.sym} 5620 -230 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 5620 -260 0 1 {name=l242 lab=vss}
T {2x nbias copy, vbpo settles in hold} 5670 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -90 0 0 {name=Mdcop l=4u w=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -60 0 1 {name=l243 lab=vdds}
C {lab_pin.sym} 5580 -90 0 0 {name=l244 lab=vbpo}
C {lab_pin.sym} 5620 -120 0 1 {name=l245 lab=vdds}
C {lab_pin.sym} 5620 -90 0 1 {name=l246 lab=vdds}
T {holds the cascode gate at AC ground} 5670 -110 0 0 0.2 0.2 {}
T {Hold level} 6100 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -600 0 0 {name=Mhv1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -570 0 1 {name=l247 lab=vholdtop}
C {lab_pin.sym} 6140 -600 0 0 {name=l248 lab=holdb}
C {lab_pin.sym} 6180 -630 0 1 {name=l249 lab=vdds}
C {lab_pin.sym} 6180 -600 0 1 {name=l250 lab=vdds}
T {connects the hold-level divider only in hold} 6230 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6160 -430 0 0 {name=Rh1 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 -460 0 1 {name=l251 lab=vholdtop}
C {lab_pin.sym} 6160 -400 0 1 {name=l252 lab=vhold}
T {1.0 kohm, hold level 0.44 vdds, stiff while the bias starts} 6230 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6160 -260 0 0 {name=Rh2 w=1u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 -290 0 1 {name=l253 lab=vhold}
C {lab_pin.sym} 6160 -230 0 1 {name=l254 lab=vholdbot}
T {0.86 kohm, hold level 0.44 vdds, stiff while the bias starts} 6230 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -90 0 0 {name=Mhv2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -120 0 1 {name=l255 lab=vholdbot}
C {lab_pin.sym} 6140 -90 0 0 {name=l256 lab=holdbuf}
C {lab_pin.sym} 6180 -60 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 6180 -90 0 1 {name=l258 lab=vss}
T {connects the hold-level divider only in hold} 6230 -110 0 0 0.2 0.2 {}
T {Output replica} 6660 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 -600 0 0 {name=Mnr l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -630 0 1 {name=l259 lab=xnr}
C {lab_pin.sym} 6700 -600 0 0 {name=l260 lab=vno}
C {lab_pin.sym} 6740 -570 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 6740 -600 0 1 {name=l262 lab=vss}
T {1/4 of the signal inverter, same fingers} 6790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 -430 0 0 {name=Mncr l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -460 0 1 {name=l263 lab=vpo}
C {lab_pin.sym} 6700 -430 0 0 {name=l264 lab=vbno}
C {lab_pin.sym} 6740 -400 0 1 {name=l265 lab=xnr}
C {lab_pin.sym} 6740 -430 0 1 {name=l266 lab=vss}
T {1/4 of the signal inverter, same fingers} 6790 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 -260 0 0 {name=Mpcr l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 -230 0 1 {name=l267 lab=vpo}
C {lab_pin.sym} 6700 -260 0 0 {name=l268 lab=vbpo}
C {lab_pin.sym} 6740 -290 0 1 {name=l269 lab=xpr}
C {lab_pin.sym} 6740 -260 0 1 {name=l270 lab=vdds}
T {1/4 of the signal inverter, same fingers} 6790 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 -90 0 0 {name=Mpr l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 -60 0 1 {name=l271 lab=xpr}
C {lab_pin.sym} 6700 -90 0 0 {name=l272 lab=vpo}
C {lab_pin.sym} 6740 -120 0 1 {name=l273 lab=vdds}
C {lab_pin.sym} 6740 -90 0 1 {name=l274 lab=vdds}
T {1/4 of the signal inverter, same fingers, sets vp} 6790 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 80 0 0 {name=Mptr l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 110 0 1 {name=l275 lab=xpr}
C {lab_pin.sym} 6700 80 0 0 {name=l276 lab=vcm}
C {lab_pin.sym} 6740 50 0 1 {name=l277 lab=vdds}
C {lab_pin.sym} 6740 80 0 1 {name=l278 lab=vdds}
T {trim share at the output level} 6790 60 0 0 0.2 0.2 {}
T {Output transconductor} 7220 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 7280 -600 0 0 {name=Ccno model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 7280 -630 0 1 {name=l279 lab=sf2}
C {lab_pin.sym} 7280 -570 0 1 {name=l280 lab=gno}
T {1.9 pF, 14x the NMOS gate} 7350 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7280 -430 0 0 {name=Ccpo model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 7280 -460 0 1 {name=l281 lab=sf2}
C {lab_pin.sym} 7280 -400 0 1 {name=l282 lab=gpo}
T {1.9 pF, 14x the PMOS gate} 7350 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -260 0 0 {name=Mno l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -290 0 1 {name=l283 lab=xno}
C {lab_pin.sym} 7260 -260 0 0 {name=l284 lab=gno}
C {lab_pin.sym} 7300 -230 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 7300 -260 0 1 {name=l286 lab=vss}
T {about 7 mS with its pair at 0.45 mA} 7350 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -90 0 0 {name=Mnco l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -120 0 1 {name=l287 lab=oi}
C {lab_pin.sym} 7260 -90 0 0 {name=l288 lab=vbno}
C {lab_pin.sym} 7300 -60 0 1 {name=l289 lab=xno}
C {lab_pin.sym} 7300 -90 0 1 {name=l290 lab=vss}
T {cascode for output resistance} 7350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 80 0 0 {name=Mpco l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 110 0 1 {name=l291 lab=oi}
C {lab_pin.sym} 7260 80 0 0 {name=l292 lab=vbpo}
C {lab_pin.sym} 7300 50 0 1 {name=l293 lab=xpo}
C {lab_pin.sym} 7300 80 0 1 {name=l294 lab=vdds}
T {cascode for output resistance} 7350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 250 0 0 {name=Mpo l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 280 0 1 {name=l295 lab=xpo}
C {lab_pin.sym} 7260 250 0 0 {name=l296 lab=gpo}
C {lab_pin.sym} 7300 220 0 1 {name=l297 lab=vdds}
C {lab_pin.sym} 7300 250 0 1 {name=l298 lab=vdds}
T {about 7 mS with its pair at 0.45 mA} 7350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 420 0 0 {name=Mpto l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 450 0 1 {name=l299 lab=xpo}
C {lab_pin.sym} 7260 420 0 0 {name=l300 lab=gto}
C {lab_pin.sym} 7300 390 0 1 {name=l301 lab=vdds}
C {lab_pin.sym} 7300 420 0 1 {name=l302 lab=vdds}
T {DC loop, 10 to 20% of the current} 7350 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7280 590 0 0 {name=Rbno w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 560 0 1 {name=l303 lab=gno}
C {lab_pin.sym} 7280 620 0 1 {name=l304 lab=vno}
T {gate bias, high-pass near 4 MHz} 7350 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7280 760 0 0 {name=Rbpo w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 730 0 1 {name=l305 lab=gpo}
C {lab_pin.sym} 7280 790 0 1 {name=l306 lab=vpo}
T {gate bias, high-pass near 4 MHz} 7350 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7840 -600 0 0 {name=Rfbo w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7840 -630 0 1 {name=l307 lab=oi}
C {lab_pin.sym} 7840 -570 0 1 {name=l308 lab=gto}
T {DC loop pole near 3 MHz} 7910 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 -430 0 0 {name=Mcto l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 -400 0 1 {name=l309 lab=vdds}
C {lab_pin.sym} 7820 -430 0 0 {name=l310 lab=gto}
C {lab_pin.sym} 7860 -460 0 1 {name=l311 lab=vdds}
C {lab_pin.sym} 7860 -430 0 1 {name=l312 lab=vdds}
T {DC loop pole near 3 MHz} 7910 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 -260 0 0 {name=Snon l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 -290 0 1 {name=l313 lab=gno}
C {lab_pin.sym} 7820 -260 0 0 {name=l314 lab=holdn}
C {lab_pin.sym} 7860 -230 0 1 {name=l315 lab=vno}
C {lab_pin.sym} 7860 -260 0 1 {name=l316 lab=vss}
T {6.5 um against 8 um PMOS, release charges cancel} 7910 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 -90 0 0 {name=Snop l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 -60 0 1 {name=l317 lab=gno}
C {lab_pin.sym} 7820 -90 0 0 {name=l318 lab=holdp}
C {lab_pin.sym} 7860 -120 0 1 {name=l319 lab=vno}
C {lab_pin.sym} 7860 -90 0 1 {name=l320 lab=vno}
T {well at vno, no junction leak into gno} 7910 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 80 0 0 {name=Spon l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 50 0 1 {name=l321 lab=gpo}
C {lab_pin.sym} 7820 80 0 0 {name=l322 lab=holdn}
C {lab_pin.sym} 7860 110 0 1 {name=l323 lab=vpo}
C {lab_pin.sym} 7860 80 0 1 {name=l324 lab=vss}
T {6.5 um against 8 um PMOS, release charges cancel} 7910 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 250 0 0 {name=Spop l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 280 0 1 {name=l325 lab=gpo}
C {lab_pin.sym} 7820 250 0 0 {name=l326 lab=holdp}
C {lab_pin.sym} 7860 220 0 1 {name=l327 lab=vpo}
C {lab_pin.sym} 7860 250 0 1 {name=l328 lab=vpo}
T {well at vpo, no junction leak into gpo} 7910 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 420 0 0 {name=Ston l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 390 0 1 {name=l329 lab=gto}
C {lab_pin.sym} 7820 420 0 0 {name=l330 lab=laten}
C {lab_pin.sym} 7860 450 0 1 {name=l331 lab=oi}
C {lab_pin.sym} 7860 420 0 1 {name=l332 lab=vss}
T {late ties gto to oi, the level of the DC loop} 7910 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 590 0 0 {name=Stop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 620 0 1 {name=l333 lab=gto}
C {lab_pin.sym} 7820 590 0 0 {name=l334 lab=latep}
C {lab_pin.sym} 7860 560 0 1 {name=l335 lab=oi}
C {lab_pin.sym} 7860 590 0 1 {name=l336 lab=vdds}
T {late ties gto to oi, the level of the DC loop} 7910 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 760 0 0 {name=Son l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 730 0 1 {name=l337 lab=oi}
C {lab_pin.sym} 7820 760 0 0 {name=l338 lab=holdbuf}
C {lab_pin.sym} 7860 790 0 1 {name=l339 lab=vhold}
C {lab_pin.sym} 7860 760 0 1 {name=l340 lab=vss}
T {hold pulls oi to vhold, small for the RF node} 7910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -600 0 0 {name=Sop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 -570 0 1 {name=l341 lab=oi}
C {lab_pin.sym} 8380 -600 0 0 {name=l342 lab=holdb}
C {lab_pin.sym} 8420 -630 0 1 {name=l343 lab=vhold}
C {lab_pin.sym} 8420 -600 0 1 {name=l344 lab=vdds}
T {hold pulls oi to vhold, small for the RF node} 8470 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8400 -430 0 0 {name=Cout model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 8400 -460 0 1 {name=l345 lab=oi}
C {lab_pin.sym} 8400 -400 0 1 {name=l346 lab=out}
T {1 pF, 15x the oi node} 8470 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8400 -260 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 8400 -290 0 1 {name=l347 lab=oi}
C {lab_pin.sym} 8400 -230 0 1 {name=l348 lab=vss}
T {estimated wire load} 8470 -280 0 0 0.2 0.2 {}
