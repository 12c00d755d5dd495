v {xschem version=3.4.6 file_version=1.2
* ------------------------------------------------------------------------------
* gm_if.sch                 IF inverter transconductors with replica bias
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=i1p}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=i1n}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=q1p}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=q1n}
C {opin.sym} -400 -440 0 0 {name=p5 lab=i2p}
C {opin.sym} -400 -400 0 0 {name=p6 lab=i2n}
C {opin.sym} -400 -360 0 0 {name=p7 lab=q2p}
C {opin.sym} -400 -320 0 0 {name=p8 lab=q2n}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=hold}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=nbias}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pbias}
C {iopin.sym} -400 -160 0 1 {name=p12 lab=vdds}
C {iopin.sym} -400 -120 0 1 {name=p13 lab=vss}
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
T {Bias} 500 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 560 -600 0 0 {name=Rm1 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -630 0 1 {name=l9 lab=vdds}
C {lab_pin.sym} 560 -570 0 1 {name=l10 lab=vcm}
T {output level 0.45 vdds, stiff for the hold precharge} 630 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -430 0 0 {name=Rm2 w=1u l=37.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -460 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 560 -400 0 1 {name=l12 lab=vss}
T {output level 0.45 vdds, stiff for the hold precharge} 630 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -260 0 0 {name=Mcm l=4u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l13 lab=vdds}
C {lab_pin.sym} 540 -260 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 580 -290 0 1 {name=l15 lab=vdds}
C {lab_pin.sym} 580 -260 0 1 {name=l16 lab=vdds}
T {decouples vcm, 1.3 pF} 630 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -90 0 0 {name=Mbb1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 1 {name=l17 lab=vn}
C {lab_pin.sym} 540 -90 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 580 -120 0 1 {name=l19 lab=vdds}
C {lab_pin.sym} 580 -90 0 1 {name=l20 lab=vdds}
T {pbias copy, fast enough to settle in hold} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=Mdb1 l=0.2u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 540 80 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 580 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 80 0 1 {name=l24 lab=vss}
T {same density as the signal NMOS} 630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 250 0 0 {name=Mbb2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 280 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 540 250 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 580 220 0 1 {name=l27 lab=vdds}
C {lab_pin.sym} 580 250 0 1 {name=l28 lab=vdds}
T {pbias copy, fast enough to settle in hold} 630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 420 0 0 {name=Rcnb w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 390 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 560 450 0 1 {name=l30 lab=ynb}
T {lifts the NMOS cascode gate by 0.3 V} 630 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 590 0 0 {name=Mdb2 l=0.2u w=2.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 560 0 1 {name=l31 lab=ynb}
C {lab_pin.sym} 540 590 0 0 {name=l32 lab=ynb}
C {lab_pin.sym} 580 620 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 580 590 0 1 {name=l34 lab=vss}
T {same density as the signal NMOS} 630 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 760 0 0 {name=Mdcbn l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 760 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 580 790 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 580 760 0 1 {name=l38 lab=vss}
T {holds the cascode gate at AC ground} 630 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -600 0 0 {name=Mdb3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -570 0 1 {name=l39 lab=ypb}
C {lab_pin.sym} 1100 -600 0 0 {name=l40 lab=ypb}
C {lab_pin.sym} 1140 -630 0 1 {name=l41 lab=vdds}
C {lab_pin.sym} 1140 -600 0 1 {name=l42 lab=vdds}
T {same density as the signal PMOS} 1190 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -430 0 0 {name=Rcpb w=1u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -460 0 1 {name=l43 lab=ypb}
C {lab_pin.sym} 1120 -400 0 1 {name=l44 lab=vbp}
T {drops the PMOS cascode gate for MP headroom} 1190 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -260 0 0 {name=Mbb4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -290 0 1 {name=l45 lab=vbp}
C {lab_pin.sym} 1100 -260 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1140 -230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1140 -260 0 1 {name=l48 lab=vss}
T {nbias copy sets the drop, settles in hold} 1190 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -90 0 0 {name=Mdcbp l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -60 0 1 {name=l49 lab=vdds}
C {lab_pin.sym} 1100 -90 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1140 -120 0 1 {name=l51 lab=vdds}
C {lab_pin.sym} 1140 -90 0 1 {name=l52 lab=vdds}
T {holds the cascode gate at AC ground} 1190 -110 0 0 0.2 0.2 {}
T {Replica} 1620 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -600 0 0 {name=Mnr l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l53 lab=xnr}
C {lab_pin.sym} 1660 -600 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 1700 -570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1700 -600 0 1 {name=l56 lab=vss}
T {1/4 of the signal inverter, same fingers} 1750 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -430 0 0 {name=Mncr l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -460 0 1 {name=l57 lab=vp}
C {lab_pin.sym} 1660 -430 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1700 -400 0 1 {name=l59 lab=xnr}
C {lab_pin.sym} 1700 -430 0 1 {name=l60 lab=vss}
T {1/4 of the signal inverter, same fingers} 1750 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -260 0 0 {name=Mpcr l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l61 lab=vp}
C {lab_pin.sym} 1660 -260 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1700 -290 0 1 {name=l63 lab=xpr}
C {lab_pin.sym} 1700 -260 0 1 {name=l64 lab=vdds}
T {1/4 of the signal inverter, same fingers} 1750 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -90 0 0 {name=Mpr l=0.2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -60 0 1 {name=l65 lab=xpr}
C {lab_pin.sym} 1660 -90 0 0 {name=l66 lab=vp}
C {lab_pin.sym} 1700 -120 0 1 {name=l67 lab=vdds}
C {lab_pin.sym} 1700 -90 0 1 {name=l68 lab=vdds}
T {1/4 of the signal inverter, same fingers, sets vp} 1750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 80 0 0 {name=Mptr l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l69 lab=xpr}
C {lab_pin.sym} 1660 80 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 1700 50 0 1 {name=l71 lab=vdds}
C {lab_pin.sym} 1700 80 0 1 {name=l72 lab=vdds}
T {trim share at the output level} 1750 60 0 0 0.2 0.2 {}
T {Inverter i1p to i2p} 2180 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2240 -600 0 0 {name=Ccnip model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -630 0 1 {name=l73 lab=i1p}
C {lab_pin.sym} 2240 -570 0 1 {name=l74 lab=gnip}
T {10x the NMOS gate} 2310 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 -430 0 0 {name=Ccpip model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -460 0 1 {name=l75 lab=i1p}
C {lab_pin.sym} 2240 -400 0 1 {name=l76 lab=gpip}
T {10x the PMOS gate} 2310 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -260 0 0 {name=Mnip l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -290 0 1 {name=l77 lab=xnip}
C {lab_pin.sym} 2220 -260 0 0 {name=l78 lab=gnip}
C {lab_pin.sym} 2260 -230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2260 -260 0 1 {name=l80 lab=vss}
T {about 3.3 mS with its pair at 0.22 mA} 2310 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -90 0 0 {name=Mncip l=0.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -120 0 1 {name=l81 lab=oip}
C {lab_pin.sym} 2220 -90 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 2260 -60 0 1 {name=l83 lab=xnip}
C {lab_pin.sym} 2260 -90 0 1 {name=l84 lab=vss}
T {cascode for output resistance} 2310 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 80 0 0 {name=Mpcip l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 110 0 1 {name=l85 lab=oip}
C {lab_pin.sym} 2220 80 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 2260 50 0 1 {name=l87 lab=xpip}
C {lab_pin.sym} 2260 80 0 1 {name=l88 lab=vdds}
T {cascode for output resistance} 2310 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 250 0 0 {name=Mpip l=0.2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 280 0 1 {name=l89 lab=xpip}
C {lab_pin.sym} 2220 250 0 0 {name=l90 lab=gpip}
C {lab_pin.sym} 2260 220 0 1 {name=l91 lab=vdds}
C {lab_pin.sym} 2260 250 0 1 {name=l92 lab=vdds}
T {about 3.3 mS with its pair at 0.22 mA} 2310 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 420 0 0 {name=Mptip l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l93 lab=xpip}
C {lab_pin.sym} 2220 420 0 0 {name=l94 lab=gtip}
C {lab_pin.sym} 2260 390 0 1 {name=l95 lab=vdds}
C {lab_pin.sym} 2260 420 0 1 {name=l96 lab=vdds}
T {DC loop, 10 to 20% of the current} 2310 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2240 590 0 0 {name=Rbnip w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 560 0 1 {name=l97 lab=gnip}
C {lab_pin.sym} 2240 620 0 1 {name=l98 lab=vn}
T {gate bias, light load on CH1} 2310 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2240 760 0 0 {name=Rbpip w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 730 0 1 {name=l99 lab=gpip}
C {lab_pin.sym} 2240 790 0 1 {name=l100 lab=vp}
T {gate bias, light load on CH1} 2310 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 -600 0 0 {name=Rfbip w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -630 0 1 {name=l101 lab=oip}
C {lab_pin.sym} 2800 -570 0 1 {name=l102 lab=gtip}
T {DC loop pole near 300 kHz} 2870 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -430 0 0 {name=Mctip l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -400 0 1 {name=l103 lab=vdds}
C {lab_pin.sym} 2780 -430 0 0 {name=l104 lab=gtip}
C {lab_pin.sym} 2820 -460 0 1 {name=l105 lab=vdds}
C {lab_pin.sym} 2820 -430 0 1 {name=l106 lab=vdds}
T {DC loop pole near 300 kHz} 2870 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -260 0 0 {name=Snipn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -290 0 1 {name=l107 lab=gnip}
C {lab_pin.sym} 2780 -260 0 0 {name=l108 lab=hold}
C {lab_pin.sym} 2820 -230 0 1 {name=l109 lab=vn}
C {lab_pin.sym} 2820 -260 0 1 {name=l110 lab=vss}
T {hold precharges the NMOS gate, wide for ss_cold} 2870 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -90 0 0 {name=Snipp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -60 0 1 {name=l111 lab=gnip}
C {lab_pin.sym} 2780 -90 0 0 {name=l112 lab=holdb}
C {lab_pin.sym} 2820 -120 0 1 {name=l113 lab=vn}
C {lab_pin.sym} 2820 -90 0 1 {name=l114 lab=vdds}
T {with Snipn, passes mid-rail at ss_cold} 2870 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 80 0 0 {name=Spipn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 50 0 1 {name=l115 lab=gpip}
C {lab_pin.sym} 2780 80 0 0 {name=l116 lab=hold}
C {lab_pin.sym} 2820 110 0 1 {name=l117 lab=vp}
C {lab_pin.sym} 2820 80 0 1 {name=l118 lab=vss}
T {hold precharges the PMOS gate, wide for ss_cold} 2870 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 250 0 0 {name=Spipp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 280 0 1 {name=l119 lab=gpip}
C {lab_pin.sym} 2780 250 0 0 {name=l120 lab=holdb}
C {lab_pin.sym} 2820 220 0 1 {name=l121 lab=vp}
C {lab_pin.sym} 2820 250 0 1 {name=l122 lab=vdds}
T {with Spipn, passes mid-rail at ss_cold} 2870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 420 0 0 {name=Stipn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l123 lab=gtip}
C {lab_pin.sym} 2780 420 0 0 {name=l124 lab=hold}
C {lab_pin.sym} 2820 450 0 1 {name=l125 lab=oip}
C {lab_pin.sym} 2820 420 0 1 {name=l126 lab=vss}
T {hold closes the DC loop fast} 2870 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 590 0 0 {name=Stipp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 620 0 1 {name=l127 lab=gtip}
C {lab_pin.sym} 2780 590 0 0 {name=l128 lab=holdb}
C {lab_pin.sym} 2820 560 0 1 {name=l129 lab=oip}
C {lab_pin.sym} 2820 590 0 1 {name=l130 lab=vdds}
T {with Stipn, passes mid-rail at ss_cold} 2870 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 760 0 0 {name=Coip model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 730 0 1 {name=l131 lab=oip}
C {lab_pin.sym} 2800 790 0 1 {name=l132 lab=i2p}
T {1 pF, 20x the output node} 2870 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3360 -600 0 0 {name=Cwip model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3360 -630 0 1 {name=l133 lab=oip}
C {lab_pin.sym} 3360 -570 0 1 {name=l134 lab=vss}
T {estimated wire load} 3430 -620 0 0 0.2 0.2 {}
T {Inverter i1n to i2n} 3860 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3920 -600 0 0 {name=Ccnin model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 1 {name=l135 lab=i1n}
C {lab_pin.sym} 3920 -570 0 1 {name=l136 lab=gnin}
T {10x the NMOS gate} 3990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3920 -430 0 0 {name=Ccpin model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3920 -460 0 1 {name=l137 lab=i1n}
C {lab_pin.sym} 3920 -400 0 1 {name=l138 lab=gpin}
T {10x the PMOS gate} 3990 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -260 0 0 {name=Mnin l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -290 0 1 {name=l139 lab=xnin}
C {lab_pin.sym} 3900 -260 0 0 {name=l140 lab=gnin}
C {lab_pin.sym} 3940 -230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 3940 -260 0 1 {name=l142 lab=vss}
T {about 3.3 mS with its pair at 0.22 mA} 3990 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -90 0 0 {name=Mncin l=0.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -120 0 1 {name=l143 lab=oin}
C {lab_pin.sym} 3900 -90 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 3940 -60 0 1 {name=l145 lab=xnin}
C {lab_pin.sym} 3940 -90 0 1 {name=l146 lab=vss}
T {cascode for output resistance} 3990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 80 0 0 {name=Mpcin l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 110 0 1 {name=l147 lab=oin}
C {lab_pin.sym} 3900 80 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 3940 50 0 1 {name=l149 lab=xpin}
C {lab_pin.sym} 3940 80 0 1 {name=l150 lab=vdds}
T {cascode for output resistance} 3990 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 250 0 0 {name=Mpin l=0.2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 280 0 1 {name=l151 lab=xpin}
C {lab_pin.sym} 3900 250 0 0 {name=l152 lab=gpin}
C {lab_pin.sym} 3940 220 0 1 {name=l153 lab=vdds}
C {lab_pin.sym} 3940 250 0 1 {name=l154 lab=vdds}
T {about 3.3 mS with its pair at 0.22 mA} 3990 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 420 0 0 {name=Mptin l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 450 0 1 {name=l155 lab=xpin}
C {lab_pin.sym} 3900 420 0 0 {name=l156 lab=gtin}
C {lab_pin.sym} 3940 390 0 1 {name=l157 lab=vdds}
C {lab_pin.sym} 3940 420 0 1 {name=l158 lab=vdds}
T {DC loop, 10 to 20% of the current} 3990 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3920 590 0 0 {name=Rbnin w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 560 0 1 {name=l159 lab=gnin}
C {lab_pin.sym} 3920 620 0 1 {name=l160 lab=vn}
T {gate bias, light load on CH1} 3990 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3920 760 0 0 {name=Rbpin w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 730 0 1 {name=l161 lab=gpin}
C {lab_pin.sym} 3920 790 0 1 {name=l162 lab=vp}
T {gate bias, light load on CH1} 3990 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4480 -600 0 0 {name=Rfbin w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 -630 0 1 {name=l163 lab=oin}
C {lab_pin.sym} 4480 -570 0 1 {name=l164 lab=gtin}
T {DC loop pole near 300 kHz} 4550 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -430 0 0 {name=Mctin l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -400 0 1 {name=l165 lab=vdds}
C {lab_pin.sym} 4460 -430 0 0 {name=l166 lab=gtin}
C {lab_pin.sym} 4500 -460 0 1 {name=l167 lab=vdds}
C {lab_pin.sym} 4500 -430 0 1 {name=l168 lab=vdds}
T {DC loop pole near 300 kHz} 4550 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -260 0 0 {name=Sninn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -290 0 1 {name=l169 lab=gnin}
C {lab_pin.sym} 4460 -260 0 0 {name=l170 lab=hold}
C {lab_pin.sym} 4500 -230 0 1 {name=l171 lab=vn}
C {lab_pin.sym} 4500 -260 0 1 {name=l172 lab=vss}
T {hold precharges the NMOS gate, wide for ss_cold} 4550 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -90 0 0 {name=Sninp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -60 0 1 {name=l173 lab=gnin}
C {lab_pin.sym} 4460 -90 0 0 {name=l174 lab=holdb}
C {lab_pin.sym} 4500 -120 0 1 {name=l175 lab=vn}
C {lab_pin.sym} 4500 -90 0 1 {name=l176 lab=vdds}
T {with Sninn, passes mid-rail at ss_cold} 4550 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 80 0 0 {name=Spinn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 50 0 1 {name=l177 lab=gpin}
C {lab_pin.sym} 4460 80 0 0 {name=l178 lab=hold}
C {lab_pin.sym} 4500 110 0 1 {name=l179 lab=vp}
C {lab_pin.sym} 4500 80 0 1 {name=l180 lab=vss}
T {hold precharges the PMOS gate, wide for ss_cold} 4550 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 250 0 0 {name=Spinp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 280 0 1 {name=l181 lab=gpin}
C {lab_pin.sym} 4460 250 0 0 {name=l182 lab=holdb}
C {lab_pin.sym} 4500 220 0 1 {name=l183 lab=vp}
C {lab_pin.sym} 4500 250 0 1 {name=l184 lab=vdds}
T {with Spinn, passes mid-rail at ss_cold} 4550 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 420 0 0 {name=Stinn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 390 0 1 {name=l185 lab=gtin}
C {lab_pin.sym} 4460 420 0 0 {name=l186 lab=hold}
C {lab_pin.sym} 4500 450 0 1 {name=l187 lab=oin}
C {lab_pin.sym} 4500 420 0 1 {name=l188 lab=vss}
T {hold closes the DC loop fast} 4550 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 590 0 0 {name=Stinp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 620 0 1 {name=l189 lab=gtin}
C {lab_pin.sym} 4460 590 0 0 {name=l190 lab=holdb}
C {lab_pin.sym} 4500 560 0 1 {name=l191 lab=oin}
C {lab_pin.sym} 4500 590 0 1 {name=l192 lab=vdds}
T {with Stinn, passes mid-rail at ss_cold} 4550 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4480 760 0 0 {name=Coin model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 4480 730 0 1 {name=l193 lab=oin}
C {lab_pin.sym} 4480 790 0 1 {name=l194 lab=i2n}
T {1 pF, 20x the output node} 4550 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5040 -600 0 0 {name=Cwin model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5040 -630 0 1 {name=l195 lab=oin}
C {lab_pin.sym} 5040 -570 0 1 {name=l196 lab=vss}
T {estimated wire load} 5110 -620 0 0 0.2 0.2 {}
T {Inverter q1p to q2p} 5540 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -600 0 0 {name=Ccnqp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -630 0 1 {name=l197 lab=q1p}
C {lab_pin.sym} 5600 -570 0 1 {name=l198 lab=gnqp}
T {10x the NMOS gate} 5670 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -430 0 0 {name=Ccpqp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -460 0 1 {name=l199 lab=q1p}
C {lab_pin.sym} 5600 -400 0 1 {name=l200 lab=gpqp}
T {10x the PMOS gate} 5670 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -260 0 0 {name=Mnqp l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -290 0 1 {name=l201 lab=xnqp}
C {lab_pin.sym} 5580 -260 0 0 {name=l202 lab=gnqp}
C {lab_pin.sym} 5620 -230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 5620 -260 0 1 {name=l204 lab=vss}
T {about 3.3 mS with its pair at 0.22 mA} 5670 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -90 0 0 {name=Mncqp l=0.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -120 0 1 {name=l205 lab=oqp}
C {lab_pin.sym} 5580 -90 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 5620 -60 0 1 {name=l207 lab=xnqp}
C {lab_pin.sym} 5620 -90 0 1 {name=l208 lab=vss}
T {cascode for output resistance} 5670 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 80 0 0 {name=Mpcqp l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 110 0 1 {name=l209 lab=oqp}
C {lab_pin.sym} 5580 80 0 0 {name=l210 lab=vbp}
C {lab_pin.sym} 5620 50 0 1 {name=l211 lab=xpqp}
C {lab_pin.sym} 5620 80 0 1 {name=l212 lab=vdds}
T {cascode for output resistance} 5670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 250 0 0 {name=Mpqp l=0.2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 280 0 1 {name=l213 lab=xpqp}
C {lab_pin.sym} 5580 250 0 0 {name=l214 lab=gpqp}
C {lab_pin.sym} 5620 220 0 1 {name=l215 lab=vdds}
C {lab_pin.sym} 5620 250 0 1 {name=l216 lab=vdds}
T {about 3.3 mS with its pair at 0.22 mA} 5670 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 420 0 0 {name=Mptqp l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 450 0 1 {name=l217 lab=xpqp}
C {lab_pin.sym} 5580 420 0 0 {name=l218 lab=gtqp}
C {lab_pin.sym} 5620 390 0 1 {name=l219 lab=vdds}
C {lab_pin.sym} 5620 420 0 1 {name=l220 lab=vdds}
T {DC loop, 10 to 20% of the current} 5670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5600 590 0 0 {name=Rbnqp w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 560 0 1 {name=l221 lab=gnqp}
C {lab_pin.sym} 5600 620 0 1 {name=l222 lab=vn}
T {gate bias, light load on CH1} 5670 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5600 760 0 0 {name=Rbpqp w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 730 0 1 {name=l223 lab=gpqp}
C {lab_pin.sym} 5600 790 0 1 {name=l224 lab=vp}
T {gate bias, light load on CH1} 5670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6160 -600 0 0 {name=Rfbqp w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6160 -630 0 1 {name=l225 lab=oqp}
C {lab_pin.sym} 6160 -570 0 1 {name=l226 lab=gtqp}
T {DC loop pole near 300 kHz} 6230 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -430 0 0 {name=Mctqp l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -400 0 1 {name=l227 lab=vdds}
C {lab_pin.sym} 6140 -430 0 0 {name=l228 lab=gtqp}
C {lab_pin.sym} 6180 -460 0 1 {name=l229 lab=vdds}
C {lab_pin.sym} 6180 -430 0 1 {name=l230 lab=vdds}
T {DC loop pole near 300 kHz} 6230 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -260 0 0 {name=Snqpn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -290 0 1 {name=l231 lab=gnqp}
C {lab_pin.sym} 6140 -260 0 0 {name=l232 lab=hold}
C {lab_pin.sym} 6180 -230 0 1 {name=l233 lab=vn}
C {lab_pin.sym} 6180 -260 0 1 {name=l234 lab=vss}
T {hold precharges the NMOS gate, wide for ss_cold} 6230 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -90 0 0 {name=Snqpp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -60 0 1 {name=l235 lab=gnqp}
C {lab_pin.sym} 6140 -90 0 0 {name=l236 lab=holdb}
C {lab_pin.sym} 6180 -120 0 1 {name=l237 lab=vn}
C {lab_pin.sym} 6180 -90 0 1 {name=l238 lab=vdds}
T {with Snqpn, passes mid-rail at ss_cold} 6230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 80 0 0 {name=Spqpn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 50 0 1 {name=l239 lab=gpqp}
C {lab_pin.sym} 6140 80 0 0 {name=l240 lab=hold}
C {lab_pin.sym} 6180 110 0 1 {name=l241 lab=vp}
C {lab_pin.sym} 6180 80 0 1 {name=l242 lab=vss}
T {hold precharges the PMOS gate, wide for ss_cold} 6230 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 250 0 0 {name=Spqpp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 280 0 1 {name=l243 lab=gpqp}
C {lab_pin.sym} 6140 250 0 0 {name=l244 lab=holdb}
C {lab_pin.sym} 6180 220 0 1 {name=l245 lab=vp}
C {lab_pin.sym} 6180 250 0 1 {name=l246 lab=vdds}
T {with Spqpn, passes mid-rail at ss_cold} 6230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 420 0 0 {name=Stqpn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 390 0 1 {name=l247 lab=gtqp}
C {lab_pin.sym} 6140 420 0 0 {name=l248 lab=hold}
C {lab_pin.sym} 6180 450 0 1 {name=l249 lab=oqp}
C {lab_pin.sym} 6180 420 0 1 {name=l250 lab=vss}
T {hold closes the DC loop fast} 6230 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 590 0 0 {name=Stqpp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 620 0 1 {name=l251 lab=gtqp}
C {lab_pin.sym} 6140 590 0 0 {name=l252 lab=holdb}
C {lab_pin.sym} 6180 560 0 1 {name=l253 lab=oqp}
C {lab_pin.sym} 6180 590 0 1 {name=l254 lab=vdds}
T {with Stqpn, passes mid-rail at ss_cold} 6230 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6160 760 0 0 {name=Coqp model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 6160 730 0 1 {name=l255 lab=oqp}
C {lab_pin.sym} 6160 790 0 1 {name=l256 lab=q2p}
T {1 pF, 20x the output node} 6230 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6720 -600 0 0 {name=Cwqp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6720 -630 0 1 {name=l257 lab=oqp}
C {lab_pin.sym} 6720 -570 0 1 {name=l258 lab=vss}
T {estimated wire load} 6790 -620 0 0 0.2 0.2 {}
T {Inverter q1n to q2n} 7220 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 7280 -600 0 0 {name=Ccnqn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 7280 -630 0 1 {name=l259 lab=q1n}
C {lab_pin.sym} 7280 -570 0 1 {name=l260 lab=gnqn}
T {10x the NMOS gate} 7350 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7280 -430 0 0 {name=Ccpqn model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 7280 -460 0 1 {name=l261 lab=q1n}
C {lab_pin.sym} 7280 -400 0 1 {name=l262 lab=gpqn}
T {10x the PMOS gate} 7350 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -260 0 0 {name=Mnqn l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -290 0 1 {name=l263 lab=xnqn}
C {lab_pin.sym} 7260 -260 0 0 {name=l264 lab=gnqn}
C {lab_pin.sym} 7300 -230 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 7300 -260 0 1 {name=l266 lab=vss}
T {about 3.3 mS with its pair at 0.22 mA} 7350 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 -90 0 0 {name=Mncqn l=0.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7300 -120 0 1 {name=l267 lab=oqn}
C {lab_pin.sym} 7260 -90 0 0 {name=l268 lab=vbn}
C {lab_pin.sym} 7300 -60 0 1 {name=l269 lab=xnqn}
C {lab_pin.sym} 7300 -90 0 1 {name=l270 lab=vss}
T {cascode for output resistance} 7350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 80 0 0 {name=Mpcqn l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 110 0 1 {name=l271 lab=oqn}
C {lab_pin.sym} 7260 80 0 0 {name=l272 lab=vbp}
C {lab_pin.sym} 7300 50 0 1 {name=l273 lab=xpqn}
C {lab_pin.sym} 7300 80 0 1 {name=l274 lab=vdds}
T {cascode for output resistance} 7350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 250 0 0 {name=Mpqn l=0.2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 280 0 1 {name=l275 lab=xpqn}
C {lab_pin.sym} 7260 250 0 0 {name=l276 lab=gpqn}
C {lab_pin.sym} 7300 220 0 1 {name=l277 lab=vdds}
C {lab_pin.sym} 7300 250 0 1 {name=l278 lab=vdds}
T {about 3.3 mS with its pair at 0.22 mA} 7350 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 420 0 0 {name=Mptqn l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7300 450 0 1 {name=l279 lab=xpqn}
C {lab_pin.sym} 7260 420 0 0 {name=l280 lab=gtqn}
C {lab_pin.sym} 7300 390 0 1 {name=l281 lab=vdds}
C {lab_pin.sym} 7300 420 0 1 {name=l282 lab=vdds}
T {DC loop, 10 to 20% of the current} 7350 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7280 590 0 0 {name=Rbnqn w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 560 0 1 {name=l283 lab=gnqn}
C {lab_pin.sym} 7280 620 0 1 {name=l284 lab=vn}
T {gate bias, light load on CH1} 7350 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7280 760 0 0 {name=Rbpqn w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 730 0 1 {name=l285 lab=gpqn}
C {lab_pin.sym} 7280 790 0 1 {name=l286 lab=vp}
T {gate bias, light load on CH1} 7350 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 7840 -600 0 0 {name=Rfbqn w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7840 -630 0 1 {name=l287 lab=oqn}
C {lab_pin.sym} 7840 -570 0 1 {name=l288 lab=gtqn}
T {DC loop pole near 300 kHz} 7910 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 -430 0 0 {name=Mctqn l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 -400 0 1 {name=l289 lab=vdds}
C {lab_pin.sym} 7820 -430 0 0 {name=l290 lab=gtqn}
C {lab_pin.sym} 7860 -460 0 1 {name=l291 lab=vdds}
C {lab_pin.sym} 7860 -430 0 1 {name=l292 lab=vdds}
T {DC loop pole near 300 kHz} 7910 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 -260 0 0 {name=Snqnn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 -290 0 1 {name=l293 lab=gnqn}
C {lab_pin.sym} 7820 -260 0 0 {name=l294 lab=hold}
C {lab_pin.sym} 7860 -230 0 1 {name=l295 lab=vn}
C {lab_pin.sym} 7860 -260 0 1 {name=l296 lab=vss}
T {hold precharges the NMOS gate, wide for ss_cold} 7910 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 -90 0 0 {name=Snqnp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 -60 0 1 {name=l297 lab=gnqn}
C {lab_pin.sym} 7820 -90 0 0 {name=l298 lab=holdb}
C {lab_pin.sym} 7860 -120 0 1 {name=l299 lab=vn}
C {lab_pin.sym} 7860 -90 0 1 {name=l300 lab=vdds}
T {with Snqnn, passes mid-rail at ss_cold} 7910 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 80 0 0 {name=Spqnn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 50 0 1 {name=l301 lab=gpqn}
C {lab_pin.sym} 7820 80 0 0 {name=l302 lab=hold}
C {lab_pin.sym} 7860 110 0 1 {name=l303 lab=vp}
C {lab_pin.sym} 7860 80 0 1 {name=l304 lab=vss}
T {hold precharges the PMOS gate, wide for ss_cold} 7910 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 250 0 0 {name=Spqnp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 280 0 1 {name=l305 lab=gpqn}
C {lab_pin.sym} 7820 250 0 0 {name=l306 lab=holdb}
C {lab_pin.sym} 7860 220 0 1 {name=l307 lab=vp}
C {lab_pin.sym} 7860 250 0 1 {name=l308 lab=vdds}
T {with Spqnn, passes mid-rail at ss_cold} 7910 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7840 420 0 0 {name=Stqnn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7860 390 0 1 {name=l309 lab=gtqn}
C {lab_pin.sym} 7820 420 0 0 {name=l310 lab=hold}
C {lab_pin.sym} 7860 450 0 1 {name=l311 lab=oqn}
C {lab_pin.sym} 7860 420 0 1 {name=l312 lab=vss}
T {hold closes the DC loop fast} 7910 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 590 0 0 {name=Stqnp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 620 0 1 {name=l313 lab=gtqn}
C {lab_pin.sym} 7820 590 0 0 {name=l314 lab=holdb}
C {lab_pin.sym} 7860 560 0 1 {name=l315 lab=oqn}
C {lab_pin.sym} 7860 590 0 1 {name=l316 lab=vdds}
T {with Stqnn, passes mid-rail at ss_cold} 7910 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7840 760 0 0 {name=Coqn model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 7840 730 0 1 {name=l317 lab=oqn}
C {lab_pin.sym} 7840 790 0 1 {name=l318 lab=q2n}
T {1 pF, 20x the output node} 7910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8400 -600 0 0 {name=Cwqn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 8400 -630 0 1 {name=l319 lab=oqn}
C {lab_pin.sym} 8400 -570 0 1 {name=l320 lab=vss}
T {estimated wire load} 8470 -620 0 0 0.2 0.2 {}
