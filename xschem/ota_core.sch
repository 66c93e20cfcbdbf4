v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname in_w=@in_w in_l=@in_l in_ng=@in_ng tail_w=@tail_w tail_ng=@tail_ng fold_w=@fold_w fold_l=@fold_l fold_ng=@fold_ng mirror_w=@mirror_w mirror_l=@mirror_l mirror_ng=@mirror_ng"
template="name=x1 in_w=60u in_l=1u in_ng=6 tail_w=20u tail_ng=8 fold_w=84u fold_l=1u fold_ng=7 mirror_w=10u mirror_l=2u mirror_ng=1"
}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=GN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=GP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=NL}
C {opin.sym} -400 -160 0 0 {name=p7 lab=NR}
C {opin.sym} -400 -120 0 0 {name=p8 lab=FOLDL}
C {opin.sym} -400 -80 0 0 {name=p9 lab=FOLDR}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=VBN}
C {ipin.sym} -400 0 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -400 40 0 0 {name=p12 lab=VBPO}
C {ipin.sym} -400 80 0 0 {name=p13 lab=VBPCO}
C {iopin.sym} -400 120 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -400 160 0 0 {name=p15 lab=VSS}
T {M1 to M5, M10 and M11 take their sizes from cell parameters, whose defaults are the first cut} -40 -170 0 0 0.2 0.2 {}
T {INPUT PAIR} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l='in_l'
w='in_w'
ng='in_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {L 1 um for a Vt near 0.2 V, so the tail keeps headroom at 0.6 V in, gm/Id near 20} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2
l='in_l'
w='in_w'
ng='in_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3
l=2u
w='tail_w'
ng='tail_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1380 0 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {eight bias fingers at 20 uA} 1440 50 0 0 0.2 0.2 {}
T {FOLD AND PMOS CASCODES} -40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=M4
l='fold_l'
w='fold_w'
ng='fold_ng'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 620 0 1 {name=l14 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 20 650 0 0 {name=l15 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 20 620 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {seven bias fingers at 17.5 uA leave about 6 uA for the cascodes, which keeps the gain up} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=M5
l='fold_l'
w='fold_w'
ng='fold_ng'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 590 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 620 0 1 {name=l18 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 720 650 0 0 {name=l19 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 720 620 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {matches M4} 740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 620 0 0 {name=M6
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 590 0 0 {name=l21 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 1380 620 0 1 {name=l22 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 1420 650 0 0 {name=l23 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1420 620 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {short and narrow because its gate capacitance sets the fold-node pole} 1440 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 620 0 0 {name=M7
l=0.5u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 590 0 0 {name=l25 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 2080 620 0 1 {name=l26 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2120 650 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 620 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {matches M6, gate driven by the PMOS boost amplifier} 2140 670 0 0 0.2 0.2 {}
T {NMOS CASCODE MIRROR} -40 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=M8
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1210 0 0 {name=l29 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -20 1240 0 1 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 1270 0 0 {name=l31 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 1240 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {wide for a low saturation voltage at the bottom of the swing} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1240 0 0 {name=M9
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1210 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 1240 0 1 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 720 1270 0 0 {name=l35 sig_type=std_logic lab=NR}
C {lab_pin.sym} 720 1240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches M8, gate driven by the NMOS boost amplifier} 740 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1240 0 0 {name=M10
l='mirror_l'
w='mirror_w'
ng='mirror_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1210 0 0 {name=l37 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1380 1240 0 1 {name=l38 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1420 1270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1240 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {L 2 um for output resistance} 1440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1240 0 0 {name=M11
l='mirror_l'
w='mirror_w'
ng='mirror_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1210 0 0 {name=l41 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2080 1240 0 1 {name=l42 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2120 1270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matches M10} 2140 1290 0 0 0.2 0.2 {}
