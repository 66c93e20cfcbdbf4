v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -960 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -920 0 0 {name=p2 lab=OUT}
C {ipin.sym} -600 -900 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -600 -890 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -600 -880 0 0 {name=p3 lab=VSS}
T {OUTPUT RC} -200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1e-6
l=196e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=OUT}
T {51 kohm: tau 0.3 to 0.6 us for 0 to 2 pF over the res and cap corners} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {3.75 pF} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {3.75 pF, split to keep each plate near 50 um} 540 50 0 0 0.15 0.15 {}
T {HOLD SWITCH} -200 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNHOLD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 400 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {two in series with MID lifted to VDDD when off: the upper gate then sits 0.3 V or more below its source, since one lv NMOS alone leaked 31 nA at ff_hot} -60 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNHOLD2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l11 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPLIFT
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 1 {name=l15 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 600 0 0 {name=l16 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 320 630 0 1 {name=l17 sig_type=std_logic lab=MID}
C {lab_pin.sym} 320 600 0 1 {name=l18 sig_type=std_logic lab=VDDD}
T {minimum size, it only lifts MID} 240 650 0 0 0.15 0.15 {}
