v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VBNC}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBPO}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VBPCO}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
T {INPUT PAIR} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=60u
ng=6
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
l=1u
w=60u
ng=6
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
w=20u
ng=8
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
l=1u
w=84u
ng=7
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
l=1u
w=84u
ng=7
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
l=2u
w=10u
ng=1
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
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1210 0 0 {name=l41 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2080 1240 0 1 {name=l42 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2120 1270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matches M10} 2140 1290 0 0 0.2 0.2 {}
T {NMOS CASCODE BOOST} -40 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1860 0 0 {name=MA1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 0 {name=l101 sig_type=std_logic lab=AT}
C {lab_pin.sym} -20 1860 0 1 {name=l102 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 1890 0 0 {name=l103 sig_type=std_logic lab=AD}
C {lab_pin.sym} 20 1860 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {PMOS pair senses NL and NR near 0.15 V} 40 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1860 0 0 {name=MA2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1830 0 0 {name=l105 sig_type=std_logic lab=AT}
C {lab_pin.sym} 680 1860 0 1 {name=l106 sig_type=std_logic lab=NR}
C {lab_pin.sym} 720 1890 0 0 {name=l107 sig_type=std_logic lab=GN}
C {lab_pin.sym} 720 1860 0 0 {name=l108 sig_type=std_logic lab=VDDA}
T {matches MA1} 740 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1860 0 0 {name=MA3
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1830 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 1860 0 1 {name=l110 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 1420 1890 0 0 {name=l111 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1420 1860 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {half a fold finger, 1.25 uA} 1440 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1860 0 0 {name=CGN
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 1830 0 0 {name=l113 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2100 1890 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {1 pF keeps the boost loop near 2 MHz, well below the OTA crossover} 2140 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MA4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2250 0 0 {name=l115 sig_type=std_logic lab=AD}
C {lab_pin.sym} -20 2280 0 1 {name=l116 sig_type=std_logic lab=AD}
C {lab_pin.sym} 20 2310 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2280 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {L 4 um: low gds keeps the offset from the unequal drain voltages small} 40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2280 0 0 {name=MA5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2250 0 0 {name=l119 sig_type=std_logic lab=GN}
C {lab_pin.sym} 680 2280 0 1 {name=l120 sig_type=std_logic lab=AD}
C {lab_pin.sym} 720 2310 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2280 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {matches MA4} 740 2330 0 0 0.2 0.2 {}
T {PMOS CASCODE BOOST} -40 2740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MB1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 0 {name=l123 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 2860 0 1 {name=l124 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 20 2890 0 0 {name=l125 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 2860 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {NMOS pair senses FOLDL and FOLDR near VDDA minus 0.16 V} 40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2860 0 0 {name=MB2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2830 0 0 {name=l127 sig_type=std_logic lab=P2}
C {lab_pin.sym} 680 2860 0 1 {name=l128 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 720 2890 0 0 {name=l129 sig_type=std_logic lab=TB}
C {lab_pin.sym} 720 2860 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {matches MB1} 740 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2860 0 0 {name=MB3
l=2u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2830 0 0 {name=l131 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1380 2860 0 1 {name=l132 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 2890 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2860 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {half a tail finger, 1.25 uA} 1440 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2860 0 0 {name=CGP
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 2830 0 0 {name=l135 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2100 2890 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {2.4 pF to VDDA slows the boost loop to about 1 MHz and holds the cascode Vsg under supply ripple} 2140 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3280 0 0 {name=MB4
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3250 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 3280 0 1 {name=l138 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 20 3310 0 0 {name=l139 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 3280 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {half a fold finger, 1.25 uA} 40 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3280 0 0 {name=MB5
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 3250 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 3280 0 1 {name=l142 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 720 3310 0 0 {name=l143 sig_type=std_logic lab=P2}
C {lab_pin.sym} 720 3280 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {matches MB4} 740 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3280 0 0 {name=MB6
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 3250 0 0 {name=l145 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1380 3280 0 1 {name=l146 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 1420 3310 0 0 {name=l147 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1420 3280 0 0 {name=l148 sig_type=std_logic lab=VDDA}
T {folds the pair current down, about 0.6 uA} 1440 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3280 0 0 {name=MB7
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3250 0 0 {name=l149 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2080 3280 0 1 {name=l150 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 2120 3310 0 0 {name=l151 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2120 3280 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {matches MB6} 2140 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MB8
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3670 0 0 {name=l153 sig_type=std_logic lab=Q1S}
C {lab_pin.sym} -20 3700 0 1 {name=l154 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 3730 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3700 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {long lower half of a self-cascode mirror keeps both sides at equal Vds} 40 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3700 0 0 {name=MB9
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 3670 0 0 {name=l157 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 680 3700 0 1 {name=l158 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 720 3730 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3700 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {matches MB8} 740 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3700 0 0 {name=MB10
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 3670 0 0 {name=l161 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1380 3700 0 1 {name=l162 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1420 3730 0 0 {name=l163 sig_type=std_logic lab=Q1S}
C {lab_pin.sym} 1420 3700 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {wide upper half of the self-cascode} 1440 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3700 0 0 {name=MB11
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3670 0 0 {name=l165 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2080 3700 0 1 {name=l166 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 2120 3730 0 0 {name=l167 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 2120 3700 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {matches MB10} 2140 3750 0 0 0.2 0.2 {}
