v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=NL}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=NR}
C {opin.sym} -400 -320 0 0 {name=p3 lab=GN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VBPO}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {NMOS CASCODE BOOST} -40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MA1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 0 {name=l101 sig_type=std_logic lab=AT}
C {lab_pin.sym} -20 120 0 1 {name=l102 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 150 0 0 {name=l103 sig_type=std_logic lab=AD}
C {lab_pin.sym} 20 120 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {PMOS pair senses NL and NR near 0.15 V} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MA2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 90 0 0 {name=l105 sig_type=std_logic lab=AT}
C {lab_pin.sym} 680 120 0 1 {name=l106 sig_type=std_logic lab=NR}
C {lab_pin.sym} 720 150 0 0 {name=l107 sig_type=std_logic lab=GN}
C {lab_pin.sym} 720 120 0 0 {name=l108 sig_type=std_logic lab=VDDA}
T {matches MA1} 740 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MA3
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 90 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 120 0 1 {name=l110 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 1420 150 0 0 {name=l111 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1420 120 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {half a fold finger, 1.25 uA} 1440 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 120 0 0 {name=CGN
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 90 0 0 {name=l113 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2100 150 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {1 pF keeps the boost loop near 2 MHz, well below the OTA crossover} 2140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MA4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 0 0 {name=l115 sig_type=std_logic lab=AD}
C {lab_pin.sym} -20 540 0 1 {name=l116 sig_type=std_logic lab=AD}
C {lab_pin.sym} 20 570 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {L 4 um: low gds keeps the offset from the unequal drain voltages small} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=MA5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 0 0 {name=l119 sig_type=std_logic lab=GN}
C {lab_pin.sym} 680 540 0 1 {name=l120 sig_type=std_logic lab=AD}
C {lab_pin.sym} 720 570 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 540 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {matches MA4} 740 590 0 0 0.2 0.2 {}
