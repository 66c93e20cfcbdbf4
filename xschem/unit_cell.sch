v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=VBP}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=VBPC}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=GO}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=GD}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=TEST}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=TESTB}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=DAC}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=ATEST}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=COM}
C {iopin.sym} -400 -340 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=VSS}
T {CURRENT SOURCE} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1A
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {four separate 10u/4u segments, 160 um2 at gm/Id near 12 for 0.2% sigma} -60 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1B
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=MID}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M1C
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -170 0 1 {name=l11 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M1D
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -170 0 1 {name=l15 sig_type=std_logic lab=MID}
C {lab_pin.sym} 620 -200 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {CASCODE} 840 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M2
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l17 sig_type=std_logic lab=MID}
C {lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 -170 0 1 {name=l19 sig_type=std_logic lab=COM}
C {lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {L 0.5 um: Vdsat near 0.1 V, lifts output resistance past 50 Mohm} 840 -150 0 0 0.15 0.15 {}
T {SWITCHES} -40 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSO
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=COM}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=GO}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {W 2 um, L 0.2 um, body at VDDA: COM near 0.69 V at ss_cold, and Vt with body effect stays above the 0.45 V DAC top, so the switch stays saturated with its gate at 0 V} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MSD
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=COM}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=GD}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {DUMP STEERING} -40 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNV1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=NV}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum length, two in series so each off path leaks little at ff_hot; w 0.6 um passes 10 uA into ATEST at 0.2 V at ss_cold with the dump near 0.3 V} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNV2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=NV}
C {lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=NA}
C {lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNA2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 770 0 1 {name=l41 sig_type=std_logic lab=NA}
C {lab_pin.sym} 380 800 0 0 {name=l42 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 420 830 0 1 {name=l43 sig_type=std_logic lab=ATEST}
C {lab_pin.sym} 420 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
