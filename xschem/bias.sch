v {xschem version=3.4.6 file_version=1.2
* ------------------------------------------------------------------------------
* bias.sch                  constant-gm reference with start-up
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdds}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {opin.sym} -400 -520 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 -480 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vcm}
T {Constant-gm core} -60 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {same L and density as the signal NMOS; 16 um, as the Vth mismatch of a 4 um M1 set most of the current spread of every block} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -430 0 0 {name=M2 l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -460 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} -20 -430 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 20 -430 0 1 {name=l8 lab=vss}
T {K = 8 units of M1} 70 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=Rs w=4u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 1 {name=l9 lab=ns}
C {lab_pin.sym} 0 -230 0 1 {name=l10 lab=vss}
T {500 ohm sets 232 uA and gm1 2.4 mS} 70 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=M3 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} -20 -90 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 20 -120 0 1 {name=l13 lab=vdds}
C {lab_pin.sym} 20 -90 0 1 {name=l14 lab=vdds}
T {long L for a flat mirror ratio; 64 um at 232 uA, so every 16 um of mirror in lnta and gm_if carries 58 uA} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M4 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l15 lab=nbias}
C {lab_pin.sym} -20 80 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=vdds}
C {lab_pin.sym} 20 80 0 1 {name=l18 lab=vdds}
T {equal to M3, so both branches carry the same current} 70 60 0 0 0.2 0.2 {}
T {Start-up} 500 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -600 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 540 -600 0 0 {name=l20 lab=kick}
C {lab_pin.sym} 580 -570 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 580 -600 0 1 {name=l22 lab=vss}
T {pulls pbias down while nbias is low} 630 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -430 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -460 0 1 {name=l23 lab=kick}
C {lab_pin.sym} 540 -430 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 580 -400 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 580 -430 0 1 {name=l26 lab=vss}
T {M1 length and density, the kick tracks the threshold of M1} 630 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -260 0 0 {name=Ms3 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l27 lab=kick}
C {lab_pin.sym} 540 -260 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 580 -290 0 1 {name=l29 lab=vdds}
C {lab_pin.sym} 580 -260 0 1 {name=l30 lab=vdds}
T {weak pull-up, about 1 uA} 630 -280 0 0 0.2 0.2 {}
T {Mid-rail reference} 1060 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1120 -600 0 0 {name=Rv1 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 0 1 {name=l31 lab=vdds}
C {lab_pin.sym} 1120 -570 0 1 {name=l32 lab=vcm}
T {vdds/2 at 5 uA} 1190 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 -430 0 0 {name=Rv2 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -460 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1120 -400 0 1 {name=l34 lab=vss}
T {vdds/2 at 5 uA} 1190 -450 0 0 0.2 0.2 {}
T {Wire loads} 1620 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -600 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 -630 0 1 {name=l35 lab=nbias}
C {lab_pin.sym} 1680 -570 0 1 {name=l36 lab=vss}
T {estimated wire load, nbias to lnta and gm_if} 1750 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -430 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 -460 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1680 -400 0 1 {name=l38 lab=vdds}
T {estimated wire load, pbias to lnta and gm_if} 1750 -450 0 0 0.2 0.2 {}
