v {xschem version=3.4.6 file_version=1.2
* ------------------------------------------------------------------------------
* header.sch                switched supply vdds and its gate driver
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=vdds}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pwr}
C {iopin.sym} -400 -180 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=pwr}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=drive1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=drive1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=pwr}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {Small input load on pwr} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.7u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=drive1}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=drive2}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=drive2}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=drive1}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {MP2 0.4u/0.7u: drive2 rises over a few ns, so MN3 turns} 240 -220 0 0 0.2 0.2 {}
T {the switch on softly and limits the inrush into vdds} 240 -200 0 0 0.2 0.2 {}
T {MN2 1u: turn-off needs no soft edge} 240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=drive2}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=drive2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {MP3 8u: pulls the switch gate to vdd within a few ns} 540 -200 0 0 0.2 0.2 {}
T {MN3 12u: settles the switch gate near vss well inside 20 ns at ss_hot.} 540 170 0 0 0.2 0.2 {}
T {L 0.13u, because the lv NMOS leaks more at 0.3u at ff_hot} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MS l=0.3u w=100u ng=10 m=46 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=vdds}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vdd}
T {MS 4.6 mm at L 0.3u: 15 mV drop at 10 mA at ss_hot with margin.} 960 -140 0 0 0.2 0.2 {}
T {10 um fingers, the pcell maximum, leak least per ohm} 960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=Cw1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 1200 130 0 1 {name=l30 lab=vss}
T {estimated wire load, gate net across the switch} 1220 90 0 0 0.2 0.2 {}
T {No decoupling capacitor on vdds. The strip's own 30 pF and the 1.5 ohm switch} -400 -120 0 0 0.2 0.2 {}
T {already corner at 45 ps, and more charge slows the wake and raises the inrush.} -400 -100 0 0 0.2 0.2 {}
