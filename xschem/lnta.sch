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
T {Hold} -60 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mhn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=holdb}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {drives only the hold switches} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -430 0 0 {name=Mhp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -400 0 1 {name=l5 lab=holdb}
C {lab_pin.sym} -20 -430 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 20 -460 0 1 {name=l7 lab=vdds}
C {lab_pin.sym} 20 -430 0 1 {name=l8 lab=vdds}
T {drives only the hold switches} 70 -450 0 0 0.2 0.2 {}
T {Preamp} 500 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=Mb1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -570 0 1 {name=l9 lab=vnp}
C {lab_pin.sym} 540 -600 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 580 -630 0 1 {name=l11 lab=vdds}
C {lab_pin.sym} 580 -600 0 1 {name=l12 lab=vdds}
T {pbias copy, 58 uA} 630 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -430 0 0 {name=Md1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -460 0 1 {name=l13 lab=vnp}
C {lab_pin.sym} 540 -430 0 0 {name=l14 lab=vnp}
C {lab_pin.sym} 580 -400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 -430 0 1 {name=l16 lab=vss}
T {Mn1 density, sets 1.5 mA} 630 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -260 0 0 {name=Ccn1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -290 0 1 {name=l17 lab=rf_in}
C {lab_pin.sym} 560 -230 0 1 {name=l18 lab=gn1}
T {10x the Mn1 gate} 630 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -90 0 0 {name=Ccp1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -120 0 1 {name=l19 lab=rf_in}
C {lab_pin.sym} 560 -60 0 1 {name=l20 lab=gp1}
T {10x the Mp1 gate} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=Mn1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 1 {name=l21 lab=pre}
C {lab_pin.sym} 540 80 0 0 {name=l22 lab=gn1}
C {lab_pin.sym} 580 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 80 0 1 {name=l24 lab=vss}
T {about 19 mS for the 50 ohm match} 630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 250 0 0 {name=Mp1 l=0.13u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 280 0 1 {name=l25 lab=pre}
C {lab_pin.sym} 540 250 0 0 {name=l26 lab=gp1}
C {lab_pin.sym} 580 220 0 1 {name=l27 lab=vdds}
C {lab_pin.sym} 580 250 0 1 {name=l28 lab=vdds}
T {about 14 mS, same current} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 560 420 0 0 {name=Rf w=4u l=106u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 390 0 1 {name=l29 lab=pre}
C {lab_pin.sym} 560 450 0 1 {name=l30 lab=rft}
T {feedback, 185 ohm, +3100 ppm/K} 630 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 590 0 0 {name=Rft w=15u l=2.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 560 0 1 {name=l31 lab=rft}
C {lab_pin.sym} 560 620 0 1 {name=l32 lab=rf_in}
T {245 ohm, cancels the rsil TC} 630 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 760 0 0 {name=Rbn1 w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 730 0 1 {name=l33 lab=gn1}
C {lab_pin.sym} 560 790 0 1 {name=l34 lab=vnp}
T {gate bias, high-pass near 6 MHz} 630 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 -600 0 0 {name=Rfb1 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 0 1 {name=l35 lab=pre}
C {lab_pin.sym} 1120 -570 0 1 {name=l36 lab=gp1}
T {sets the preamp output level, slow} 1190 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -430 0 0 {name=Sn1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -460 0 1 {name=l37 lab=gn1}
C {lab_pin.sym} 1100 -430 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1140 -400 0 1 {name=l39 lab=vnp}
C {lab_pin.sym} 1140 -430 0 1 {name=l40 lab=vss}
T {hold precharges gn1, wide for ss_cold} 1190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -260 0 0 {name=Sn1p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l41 lab=gn1}
C {lab_pin.sym} 1100 -260 0 0 {name=l42 lab=holdb}
C {lab_pin.sym} 1140 -290 0 1 {name=l43 lab=vnp}
C {lab_pin.sym} 1140 -260 0 1 {name=l44 lab=vdds}
T {with Sn1n, passes mid-rail at ss_cold} 1190 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -90 0 0 {name=Sp1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -120 0 1 {name=l45 lab=gp1}
C {lab_pin.sym} 1100 -90 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 1140 -60 0 1 {name=l47 lab=pre}
C {lab_pin.sym} 1140 -90 0 1 {name=l48 lab=vss}
T {hold precharges gp1, wide for ss_cold} 1190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 80 0 0 {name=Sp1p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 110 0 1 {name=l49 lab=gp1}
C {lab_pin.sym} 1100 80 0 0 {name=l50 lab=holdb}
C {lab_pin.sym} 1140 50 0 1 {name=l51 lab=pre}
C {lab_pin.sym} 1140 80 0 1 {name=l52 lab=vdds}
T {with Sp1n, passes mid-rail at ss_cold} 1190 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 250 0 0 {name=Srn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 220 0 1 {name=l53 lab=rf_in}
C {lab_pin.sym} 1100 250 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 1140 280 0 1 {name=l55 lab=pre}
C {lab_pin.sym} 1140 250 0 1 {name=l56 lab=vss}
T {hold charges the off-chip 100 pF in 20 ns} 1190 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 420 0 0 {name=Srp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l57 lab=rf_in}
C {lab_pin.sym} 1100 420 0 0 {name=l58 lab=holdb}
C {lab_pin.sym} 1140 390 0 1 {name=l59 lab=pre}
C {lab_pin.sym} 1140 420 0 1 {name=l60 lab=vdds}
T {with Srn, low resistance at mid-rail} 1190 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 590 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1120 560 0 1 {name=l61 lab=rf_in}
C {lab_pin.sym} 1120 620 0 1 {name=l62 lab=vss}
T {estimated wire load, pad route} 1190 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 760 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l63 lab=pre}
C {lab_pin.sym} 1120 790 0 1 {name=l64 lab=vss}
T {estimated wire load} 1190 740 0 0 0.2 0.2 {}
T {Shaping} 1620 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1680 -600 0 0 {name=Ra w=1u l=1.43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -630 0 1 {name=l65 lab=pre}
C {lab_pin.sym} 1680 -570 0 1 {name=l66 lab=sa}
T {pair 1, 440 ohm} 1750 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -430 0 0 {name=Mka l=2u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -400 0 1 {name=l67 lab=vdds}
C {lab_pin.sym} 1660 -430 0 0 {name=l68 lab=sa}
C {lab_pin.sym} 1700 -460 0 1 {name=l69 lab=vdds}
C {lab_pin.sym} 1700 -430 0 1 {name=l70 lab=vdds}
T {pair 1, 0.6 pF MOS cap tracks the rppd corner} 1750 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 -260 0 0 {name=Rb w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -290 0 1 {name=l71 lab=sa}
C {lab_pin.sym} 1680 -230 0 1 {name=l72 lab=sb}
T {pair 1, 3.7 kohm} 1750 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -90 0 0 {name=Mkb l=2u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -60 0 1 {name=l73 lab=vdds}
C {lab_pin.sym} 1660 -90 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 1700 -120 0 1 {name=l75 lab=vdds}
C {lab_pin.sym} 1700 -90 0 1 {name=l76 lab=vdds}
T {pair 1, 60 fF plus the follower gate} 1750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 80 0 0 {name=Rc w=1u l=0.95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 50 0 1 {name=l77 lab=sf1}
C {lab_pin.sym} 1680 110 0 1 {name=l78 lab=sc}
T {pair 2, 320 ohm} 1750 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 250 0 0 {name=Mkc l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 220 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1660 250 0 0 {name=l80 lab=sc}
C {lab_pin.sym} 1700 280 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1700 250 0 1 {name=l82 lab=vss}
T {pair 2, 0.9 pF, NMOS because sc sits low} 1750 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 420 0 0 {name=Rd w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 390 0 1 {name=l83 lab=sc}
C {lab_pin.sym} 1680 450 0 1 {name=l84 lab=sd}
T {pair 2, 2.7 kohm} 1750 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 590 0 0 {name=Mkd l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 560 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1660 590 0 0 {name=l86 lab=sd}
C {lab_pin.sym} 1700 620 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1700 590 0 1 {name=l88 lab=vss}
T {pair 2, with the follower gate} 1750 570 0 0 0.2 0.2 {}
T {Follower bias} 2180 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -600 0 0 {name=Mbf l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -630 0 1 {name=l89 lab=vpf}
C {lab_pin.sym} 2220 -600 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 2260 -570 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2260 -600 0 1 {name=l92 lab=vss}
T {nbias copy, 58 uA} 2310 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -430 0 0 {name=Mdf l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -400 0 1 {name=l93 lab=vpf}
C {lab_pin.sym} 2220 -430 0 0 {name=l94 lab=vpf}
C {lab_pin.sym} 2260 -460 0 1 {name=l95 lab=vdds}
C {lab_pin.sym} 2260 -430 0 1 {name=l96 lab=vdds}
T {local diode keeps pbias light} 2310 -450 0 0 0.2 0.2 {}
T {Follower 1} 2740 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -600 0 0 {name=Ccf1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -630 0 1 {name=l97 lab=sb}
C {lab_pin.sym} 2800 -570 0 1 {name=l98 lab=gf1}
T {level shift to the follower gate} 2870 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 -430 0 0 {name=Rgf1 w=0.5u l=37u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -460 0 1 {name=l99 lab=gf1}
C {lab_pin.sym} 2800 -400 0 1 {name=l100 lab=vss}
T {gate bias at vss, high-pass near 3 MHz} 2870 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -260 0 0 {name=Sgf1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -290 0 1 {name=l101 lab=gf1}
C {lab_pin.sym} 2780 -260 0 0 {name=l102 lab=hold}
C {lab_pin.sym} 2820 -230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2820 -260 0 1 {name=l104 lab=vss}
T {hold precharges the gate} 2870 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -90 0 0 {name=Mf1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -60 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2780 -90 0 0 {name=l106 lab=gf1}
C {lab_pin.sym} 2820 -120 0 1 {name=l107 lab=sf1}
C {lab_pin.sym} 2820 -90 0 1 {name=l108 lab=sf1}
T {follower, well at source, 6 mS} 2870 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 80 0 0 {name=Mfs1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l109 lab=sf1}
C {lab_pin.sym} 2780 80 0 0 {name=l110 lab=vpf}
C {lab_pin.sym} 2820 50 0 1 {name=l111 lab=vdds}
C {lab_pin.sym} 2820 80 0 1 {name=l112 lab=vdds}
T {10 copies of Mdf, 0.6 mA} 2870 60 0 0 0.2 0.2 {}
T {Follower 2} 3300 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -600 0 0 {name=Ccf2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3360 -630 0 1 {name=l113 lab=sd}
C {lab_pin.sym} 3360 -570 0 1 {name=l114 lab=gf2}
T {level shift to the follower gate} 3430 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3360 -430 0 0 {name=Rgf2 w=0.5u l=37u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -460 0 1 {name=l115 lab=gf2}
C {lab_pin.sym} 3360 -400 0 1 {name=l116 lab=vss}
T {gate bias at vss, high-pass near 3 MHz} 3430 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -260 0 0 {name=Sgf2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -290 0 1 {name=l117 lab=gf2}
C {lab_pin.sym} 3340 -260 0 0 {name=l118 lab=hold}
C {lab_pin.sym} 3380 -230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3380 -260 0 1 {name=l120 lab=vss}
T {hold precharges the gate} 3430 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -90 0 0 {name=Mf2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -60 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3340 -90 0 0 {name=l122 lab=gf2}
C {lab_pin.sym} 3380 -120 0 1 {name=l123 lab=sf2}
C {lab_pin.sym} 3380 -90 0 1 {name=l124 lab=sf2}
T {follower, well at source, 6 mS} 3430 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 80 0 0 {name=Mfs2 l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 110 0 1 {name=l125 lab=sf2}
C {lab_pin.sym} 3340 80 0 0 {name=l126 lab=vpf}
C {lab_pin.sym} 3380 50 0 1 {name=l127 lab=vdds}
C {lab_pin.sym} 3380 80 0 1 {name=l128 lab=vdds}
T {10 copies of Mdf, 0.6 mA} 3430 60 0 0 0.2 0.2 {}
T {Output stage bias} 3860 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3920 -600 0 0 {name=Rm1 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 -630 0 1 {name=l129 lab=vdds}
C {lab_pin.sym} 3920 -570 0 1 {name=l130 lab=vcm}
T {output level 0.45 vdds, stiff for the hold precharge} 3990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3920 -430 0 0 {name=Rm2 w=1u l=37.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 -460 0 1 {name=l131 lab=vcm}
C {lab_pin.sym} 3920 -400 0 1 {name=l132 lab=vss}
T {output level 0.45 vdds, stiff for the hold precharge} 3990 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -260 0 0 {name=Mcm l=4u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -230 0 1 {name=l133 lab=vdds}
C {lab_pin.sym} 3900 -260 0 0 {name=l134 lab=vcm}
C {lab_pin.sym} 3940 -290 0 1 {name=l135 lab=vdds}
C {lab_pin.sym} 3940 -260 0 1 {name=l136 lab=vdds}
T {decouples vcm, 1.3 pF} 3990 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -90 0 0 {name=Mbo1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -60 0 1 {name=l137 lab=vno}
C {lab_pin.sym} 3900 -90 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 3940 -120 0 1 {name=l139 lab=vdds}
C {lab_pin.sym} 3940 -90 0 1 {name=l140 lab=vdds}
T {pbias copy, fast enough to settle in hold} 3990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 80 0 0 {name=Mdo1 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 50 0 1 {name=l141 lab=vno}
C {lab_pin.sym} 3900 80 0 0 {name=l142 lab=vno}
C {lab_pin.sym} 3940 110 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3940 80 0 1 {name=l144 lab=vss}
T {same density as the signal NMOS} 3990 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 250 0 0 {name=Mbo2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 280 0 1 {name=l145 lab=vbno}
C {lab_pin.sym} 3900 250 0 0 {name=l146 lab=pbias}
C {lab_pin.sym} 3940 220 0 1 {name=l147 lab=vdds}
C {lab_pin.sym} 3940 250 0 1 {name=l148 lab=vdds}
T {pbias copy, fast enough to settle in hold} 3990 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3920 420 0 0 {name=Rcno w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 390 0 1 {name=l149 lab=vbno}
C {lab_pin.sym} 3920 450 0 1 {name=l150 lab=yno}
T {lifts the NMOS cascode gate by 0.3 V} 3990 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 590 0 0 {name=Mdo2 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 560 0 1 {name=l151 lab=yno}
C {lab_pin.sym} 3900 590 0 0 {name=l152 lab=yno}
C {lab_pin.sym} 3940 620 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3940 590 0 1 {name=l154 lab=vss}
T {same density as the signal NMOS} 3990 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 760 0 0 {name=Mdcon l=4u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 730 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3900 760 0 0 {name=l156 lab=vbno}
C {lab_pin.sym} 3940 790 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 3940 760 0 1 {name=l158 lab=vss}
T {holds the cascode gate at AC ground} 3990 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -600 0 0 {name=Mdo3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -570 0 1 {name=l159 lab=ypo}
C {lab_pin.sym} 4460 -600 0 0 {name=l160 lab=ypo}
C {lab_pin.sym} 4500 -630 0 1 {name=l161 lab=vdds}
C {lab_pin.sym} 4500 -600 0 1 {name=l162 lab=vdds}
T {same density as the signal PMOS} 4550 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4480 -430 0 0 {name=Rcpo w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 -460 0 1 {name=l163 lab=ypo}
C {lab_pin.sym} 4480 -400 0 1 {name=l164 lab=vbpo}
T {drops the PMOS cascode gate for MP headroom} 4550 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -260 0 0 {name=Mbo4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -290 0 1 {name=l165 lab=vbpo}
C {lab_pin.sym} 4460 -260 0 0 {name=l166 lab=nbias}
C {lab_pin.sym} 4500 -230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 4500 -260 0 1 {name=l168 lab=vss}
T {nbias copy sets the drop, settles in hold} 4550 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -90 0 0 {name=Mdcop l=4u w=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -60 0 1 {name=l169 lab=vdds}
C {lab_pin.sym} 4460 -90 0 0 {name=l170 lab=vbpo}
C {lab_pin.sym} 4500 -120 0 1 {name=l171 lab=vdds}
C {lab_pin.sym} 4500 -90 0 1 {name=l172 lab=vdds}
T {holds the cascode gate at AC ground} 4550 -110 0 0 0.2 0.2 {}
T {Output replica} 4980 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -600 0 0 {name=Mnr l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -630 0 1 {name=l173 lab=xnr}
C {lab_pin.sym} 5020 -600 0 0 {name=l174 lab=vno}
C {lab_pin.sym} 5060 -570 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 5060 -600 0 1 {name=l176 lab=vss}
T {1/4 of the signal inverter, same fingers} 5110 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -430 0 0 {name=Mncr l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -460 0 1 {name=l177 lab=vpo}
C {lab_pin.sym} 5020 -430 0 0 {name=l178 lab=vbno}
C {lab_pin.sym} 5060 -400 0 1 {name=l179 lab=xnr}
C {lab_pin.sym} 5060 -430 0 1 {name=l180 lab=vss}
T {1/4 of the signal inverter, same fingers} 5110 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -260 0 0 {name=Mpcr l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -230 0 1 {name=l181 lab=vpo}
C {lab_pin.sym} 5020 -260 0 0 {name=l182 lab=vbpo}
C {lab_pin.sym} 5060 -290 0 1 {name=l183 lab=xpr}
C {lab_pin.sym} 5060 -260 0 1 {name=l184 lab=vdds}
T {1/4 of the signal inverter, same fingers} 5110 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -90 0 0 {name=Mpr l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -60 0 1 {name=l185 lab=xpr}
C {lab_pin.sym} 5020 -90 0 0 {name=l186 lab=vpo}
C {lab_pin.sym} 5060 -120 0 1 {name=l187 lab=vdds}
C {lab_pin.sym} 5060 -90 0 1 {name=l188 lab=vdds}
T {1/4 of the signal inverter, same fingers, sets vp} 5110 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 80 0 0 {name=Mptr l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 110 0 1 {name=l189 lab=xpr}
C {lab_pin.sym} 5020 80 0 0 {name=l190 lab=vcm}
C {lab_pin.sym} 5060 50 0 1 {name=l191 lab=vdds}
C {lab_pin.sym} 5060 80 0 1 {name=l192 lab=vdds}
T {trim share at the output level} 5110 60 0 0 0.2 0.2 {}
T {Output transconductor} 5540 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -600 0 0 {name=Ccno model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -630 0 1 {name=l193 lab=sf2}
C {lab_pin.sym} 5600 -570 0 1 {name=l194 lab=gno}
T {10x the NMOS gate} 5670 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -430 0 0 {name=Ccpo model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -460 0 1 {name=l195 lab=sf2}
C {lab_pin.sym} 5600 -400 0 1 {name=l196 lab=gpo}
T {10x the PMOS gate} 5670 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -260 0 0 {name=Mno l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -290 0 1 {name=l197 lab=xno}
C {lab_pin.sym} 5580 -260 0 0 {name=l198 lab=gno}
C {lab_pin.sym} 5620 -230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 5620 -260 0 1 {name=l200 lab=vss}
T {about 7 mS with its pair at 0.45 mA} 5670 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -90 0 0 {name=Mnco l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -120 0 1 {name=l201 lab=oi}
C {lab_pin.sym} 5580 -90 0 0 {name=l202 lab=vbno}
C {lab_pin.sym} 5620 -60 0 1 {name=l203 lab=xno}
C {lab_pin.sym} 5620 -90 0 1 {name=l204 lab=vss}
T {cascode for output resistance} 5670 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 80 0 0 {name=Mpco l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 110 0 1 {name=l205 lab=oi}
C {lab_pin.sym} 5580 80 0 0 {name=l206 lab=vbpo}
C {lab_pin.sym} 5620 50 0 1 {name=l207 lab=xpo}
C {lab_pin.sym} 5620 80 0 1 {name=l208 lab=vdds}
T {cascode for output resistance} 5670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 250 0 0 {name=Mpo l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 280 0 1 {name=l209 lab=xpo}
C {lab_pin.sym} 5580 250 0 0 {name=l210 lab=gpo}
C {lab_pin.sym} 5620 220 0 1 {name=l211 lab=vdds}
C {lab_pin.sym} 5620 250 0 1 {name=l212 lab=vdds}
T {about 7 mS with its pair at 0.45 mA} 5670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 420 0 0 {name=Mpto l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 450 0 1 {name=l213 lab=xpo}
C {lab_pin.sym} 5580 420 0 0 {name=l214 lab=gto}
C {lab_pin.sym} 5620 390 0 1 {name=l215 lab=vdds}
C {lab_pin.sym} 5620 420 0 1 {name=l216 lab=vdds}
T {DC loop, 10 to 20% of the current} 5670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5600 590 0 0 {name=Rbno w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 560 0 1 {name=l217 lab=gno}
C {lab_pin.sym} 5600 620 0 1 {name=l218 lab=vno}
T {gate bias, high-pass near 6 MHz} 5670 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5600 760 0 0 {name=Rbpo w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 730 0 1 {name=l219 lab=gpo}
C {lab_pin.sym} 5600 790 0 1 {name=l220 lab=vpo}
T {gate bias, high-pass near 6 MHz} 5670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6160 -600 0 0 {name=Rfbo w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 -630 0 1 {name=l221 lab=oi}
C {lab_pin.sym} 6160 -570 0 1 {name=l222 lab=gto}
T {DC loop pole near 3 MHz} 6230 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -430 0 0 {name=Mcto l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -400 0 1 {name=l223 lab=vdds}
C {lab_pin.sym} 6140 -430 0 0 {name=l224 lab=gto}
C {lab_pin.sym} 6180 -460 0 1 {name=l225 lab=vdds}
C {lab_pin.sym} 6180 -430 0 1 {name=l226 lab=vdds}
T {DC loop pole near 3 MHz} 6230 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -260 0 0 {name=Snon l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -290 0 1 {name=l227 lab=gno}
C {lab_pin.sym} 6140 -260 0 0 {name=l228 lab=hold}
C {lab_pin.sym} 6180 -230 0 1 {name=l229 lab=vno}
C {lab_pin.sym} 6180 -260 0 1 {name=l230 lab=vss}
T {hold precharges the NMOS gate, wide for ss_cold} 6230 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -90 0 0 {name=Snop l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -60 0 1 {name=l231 lab=gno}
C {lab_pin.sym} 6140 -90 0 0 {name=l232 lab=holdb}
C {lab_pin.sym} 6180 -120 0 1 {name=l233 lab=vno}
C {lab_pin.sym} 6180 -90 0 1 {name=l234 lab=vdds}
T {with Snon, passes mid-rail at ss_cold} 6230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 80 0 0 {name=Spon l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 50 0 1 {name=l235 lab=gpo}
C {lab_pin.sym} 6140 80 0 0 {name=l236 lab=hold}
C {lab_pin.sym} 6180 110 0 1 {name=l237 lab=vpo}
C {lab_pin.sym} 6180 80 0 1 {name=l238 lab=vss}
T {hold precharges the PMOS gate, wide for ss_cold} 6230 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 250 0 0 {name=Spop l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 280 0 1 {name=l239 lab=gpo}
C {lab_pin.sym} 6140 250 0 0 {name=l240 lab=holdb}
C {lab_pin.sym} 6180 220 0 1 {name=l241 lab=vpo}
C {lab_pin.sym} 6180 250 0 1 {name=l242 lab=vdds}
T {with Spon, passes mid-rail at ss_cold} 6230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 420 0 0 {name=Ston l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 390 0 1 {name=l243 lab=gto}
C {lab_pin.sym} 6140 420 0 0 {name=l244 lab=hold}
C {lab_pin.sym} 6180 450 0 1 {name=l245 lab=oi}
C {lab_pin.sym} 6180 420 0 1 {name=l246 lab=vss}
T {hold closes the DC loop fast} 6230 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 590 0 0 {name=Stop l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 620 0 1 {name=l247 lab=gto}
C {lab_pin.sym} 6140 590 0 0 {name=l248 lab=holdb}
C {lab_pin.sym} 6180 560 0 1 {name=l249 lab=oi}
C {lab_pin.sym} 6180 590 0 1 {name=l250 lab=vdds}
T {with Ston, passes mid-rail at ss_cold} 6230 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6160 760 0 0 {name=Cout model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 6160 730 0 1 {name=l251 lab=oi}
C {lab_pin.sym} 6160 790 0 1 {name=l252 lab=out}
T {1 pF, 15x the oi node} 6230 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6720 -600 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6720 -630 0 1 {name=l253 lab=oi}
C {lab_pin.sym} 6720 -570 0 1 {name=l254 lab=vss}
T {estimated wire load} 6790 -620 0 0 0.2 0.2 {}
