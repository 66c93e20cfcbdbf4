v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=ON}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=PH1}
C {opin.sym} -400 -620 0 0 {name=p3 lab=GO}
C {opin.sym} -400 -580 0 0 {name=p4 lab=GD}
C {iopin.sym} -400 -540 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
T {LATCH} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {minimum logic throughout the latch} -60 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=ON}
C {lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=ON}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l17 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -170 0 1 {name=l19 sig_type=std_logic lab=XB}
C {lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=XB}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l25 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=XB}
C {lab_pin.sym} 920 -170 0 1 {name=l27 sig_type=std_logic lab=K1}
C {lab_pin.sym} 920 -200 0 1 {name=l28 sig_type=std_logic lab=VDDD}
T {feedback is clocked off while PH1 is high, so the input never fights it} 840 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=K1}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=K2}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l37 sig_type=std_logic lab=K2}
C {lab_pin.sym} 880 400 0 0 {name=l38 sig_type=std_logic lab=XB}
C {lab_pin.sym} 920 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1220 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPAB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 1 {name=l49 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 -170 0 1 {name=l51 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1520 -200 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNAB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {CROSS-COUPLED OUTPUT STAGE} -40 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPO1
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l57 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=GD}
C {lab_pin.sym} 20 830 0 1 {name=l59 sig_type=std_logic lab=PO}
C {lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=VDDD}
T {weak pull-up 0.15/6 um gated by the other output: the turn-off edge starts only once the other gate is low and takes about 20 ns at tt} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPO2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=PO}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=GO}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VDDD}
T {minimum device next to the output: little gate coupling into GO and GD} -60 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNO1
l=1.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=GO}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {pull-down 0.15/1.5 um: turn-on edge near 1 ns, fast against the turn-off edge yet slow enough that the switch gate-drain feedthrough stays under half a unit} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNO2
l=1.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 1 {name=l69 sig_type=std_logic lab=GO}
C {lab_pin.sym} 280 1200 0 0 {name=l70 sig_type=std_logic lab=GD}
C {lab_pin.sym} 320 1230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPD1
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 1 {name=l73 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 780 800 0 0 {name=l74 sig_type=std_logic lab=GO}
C {lab_pin.sym} 820 830 0 1 {name=l75 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 800 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPD2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 1 {name=l77 sig_type=std_logic lab=PD}
C {lab_pin.sym} 780 1000 0 0 {name=l78 sig_type=std_logic lab=AB}
C {lab_pin.sym} 820 1030 0 1 {name=l79 sig_type=std_logic lab=GD}
C {lab_pin.sym} 820 1000 0 1 {name=l80 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MND1
l=1.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 1 {name=l81 sig_type=std_logic lab=GD}
C {lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=AB}
C {lab_pin.sym} 820 1230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MND2
l=1.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1170 0 1 {name=l85 sig_type=std_logic lab=GD}
C {lab_pin.sym} 1080 1200 0 0 {name=l86 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1120 1230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
