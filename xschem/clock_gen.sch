v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=CLK}
C {opin.sym} -600 -920 0 0 {name=p2 lab=PH1}
C {opin.sym} -600 -880 0 0 {name=p3 lab=PH1B}
C {opin.sym} -600 -840 0 0 {name=p4 lab=PH1E}
C {opin.sym} -600 -800 0 0 {name=p5 lab=PH1EB}
C {opin.sym} -600 -760 0 0 {name=p6 lab=PH2}
C {opin.sym} -600 -720 0 0 {name=p7 lab=PH2B}
C {opin.sym} -600 -680 0 0 {name=p8 lab=PH2E}
C {opin.sym} -600 -640 0 0 {name=p9 lab=PH2EB}
C {opin.sym} -600 -600 0 0 {name=p10 lab=CLKL}
C {iopin.sym} -600 -560 0 0 {name=p11 lab=VDDD}
C {iopin.sym} -600 -520 0 0 {name=p12 lab=VSS}
T {INPUT AND CROSS-COUPLED NOR} -200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {input buffer, minimum drive} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPINB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {input buffer, minimum drive} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNINB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 220 0 1 {name=l13 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 280 250 0 0 {name=l14 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 320 280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=VDDD}
T {NOR: PMOS stack 4x the NMOS to even the edges} -60 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 1 {name=l21 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 280 500 0 0 {name=l22 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 530 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 500 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 1 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 500 0 0 {name=l26 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 620 530 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 1 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 500 0 0 {name=l30 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 920 530 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 750 0 0 {name=l34 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 20 780 0 1 {name=l35 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 20 750 0 1 {name=l36 sig_type=std_logic lab=VDDD}
T {NOR: PMOS stack 4x the NMOS to even the edges} -60 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 720 0 1 {name=l37 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 280 750 0 0 {name=l38 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 320 780 0 1 {name=l39 sig_type=std_logic lab=N2}
C {lab_pin.sym} 320 750 0 1 {name=l40 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 720 0 1 {name=l41 sig_type=std_logic lab=N2}
C {lab_pin.sym} 580 750 0 0 {name=l42 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 620 780 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 720 0 1 {name=l45 sig_type=std_logic lab=N2}
C {lab_pin.sym} 880 750 0 0 {name=l46 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 920 780 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {PHASE 1 CHAIN} -200 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPDA1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l49 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 1000 0 0 {name=l50 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 1030 0 1 {name=l51 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 1000 0 1 {name=l52 sig_type=std_logic lab=VDDD}
T {L 3 um NMOS sets the non-overlap (over 5 ns at ff_hot)} -60 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNDA1
l=3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 1 {name=l53 sig_type=std_logic lab=X1}
C {lab_pin.sym} 280 1000 0 0 {name=l54 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 1030 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CA1
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 970 0 0 {name=l57 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1200 1030 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {75 fF delay load} 1140 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPRA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1220 0 1 {name=l59 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 1250 0 0 {name=l60 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 1280 0 1 {name=l61 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 1250 0 1 {name=l62 sig_type=std_logic lab=VDDD}
T {restores the slow edge} -60 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MNRA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1220 0 1 {name=l63 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 280 1250 0 0 {name=l64 sig_type=std_logic lab=X1}
C {lab_pin.sym} 320 1280 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPEB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l67 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 1500 0 0 {name=l68 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 1530 0 1 {name=l69 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 20 1500 0 1 {name=l70 sig_type=std_logic lab=VDDD}
T {drives the bottom-plate switch gates} -60 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MNEB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1470 0 1 {name=l71 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 280 1500 0 0 {name=l72 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 320 1530 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MPE1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1720 0 1 {name=l75 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 1750 0 0 {name=l76 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 20 1780 0 1 {name=l77 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 20 1750 0 1 {name=l78 sig_type=std_logic lab=VDDD}
T {drives the bottom-plate switch gates} -60 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1750 0 0 {name=MNE1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1720 0 1 {name=l79 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 280 1750 0 0 {name=l80 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 320 1780 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1750 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPDB1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 1 {name=l83 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 2000 0 0 {name=l84 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 2030 0 1 {name=l85 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 20 2000 0 1 {name=l86 sig_type=std_logic lab=VDDD}
T {L 2 um PMOS delays the late phase about 5 ns after the early one} -60 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MNDB1
l=3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1970 0 1 {name=l87 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 280 2000 0 0 {name=l88 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 320 2030 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CB1
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 1970 0 0 {name=l91 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1200 2030 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {75 fF delay load} 1140 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MPRB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2220 0 1 {name=l93 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 2250 0 0 {name=l94 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 20 2280 0 1 {name=l95 sig_type=std_logic lab=W1}
C {lab_pin.sym} 20 2250 0 1 {name=l96 sig_type=std_logic lab=VDDD}
T {restores the slow edge} -60 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2250 0 0 {name=MNRB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2220 0 1 {name=l97 sig_type=std_logic lab=W1}
C {lab_pin.sym} 280 2250 0 0 {name=l98 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 320 2280 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2250 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MPLB1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2470 0 1 {name=l101 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 2500 0 0 {name=l102 sig_type=std_logic lab=W1}
C {lab_pin.sym} 20 2530 0 1 {name=l103 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 20 2500 0 1 {name=l104 sig_type=std_logic lab=VDDD}
T {PH1 also clocks the eight latches} -60 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=MNLB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2470 0 1 {name=l105 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 280 2500 0 0 {name=l106 sig_type=std_logic lab=W1}
C {lab_pin.sym} 320 2530 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2500 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2750 0 0 {name=MPL1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2720 0 1 {name=l109 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 2750 0 0 {name=l110 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 20 2780 0 1 {name=l111 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 2750 0 1 {name=l112 sig_type=std_logic lab=VDDD}
T {PH1 also clocks the eight latches} -60 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2750 0 0 {name=MNL1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2720 0 1 {name=l113 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 280 2750 0 0 {name=l114 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 2780 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2750 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {PHASE 2 CHAIN} -200 2850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPDA2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2970 0 1 {name=l117 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 3000 0 0 {name=l118 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 3030 0 1 {name=l119 sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 3000 0 1 {name=l120 sig_type=std_logic lab=VDDD}
T {L 3 um NMOS sets the non-overlap (over 5 ns at ff_hot)} -60 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MNDA2
l=3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2970 0 1 {name=l121 sig_type=std_logic lab=X2}
C {lab_pin.sym} 280 3000 0 0 {name=l122 sig_type=std_logic lab=N2}
C {lab_pin.sym} 320 3030 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3000 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3000 0 0 {name=CA2
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 2970 0 0 {name=l125 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1200 3030 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {75 fF delay load} 1140 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3250 0 0 {name=MPRA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3220 0 1 {name=l127 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 3250 0 0 {name=l128 sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 3280 0 1 {name=l129 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 20 3250 0 1 {name=l130 sig_type=std_logic lab=VDDD}
T {restores the slow edge} -60 3300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3250 0 0 {name=MNRA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 3220 0 1 {name=l131 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 280 3250 0 0 {name=l132 sig_type=std_logic lab=X2}
C {lab_pin.sym} 320 3280 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3250 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=MPEB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3470 0 1 {name=l135 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 3500 0 0 {name=l136 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 20 3530 0 1 {name=l137 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 20 3500 0 1 {name=l138 sig_type=std_logic lab=VDDD}
T {drives the bottom-plate switch gates} -60 3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3500 0 0 {name=MNEB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 3470 0 1 {name=l139 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 280 3500 0 0 {name=l140 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 320 3530 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3500 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3750 0 0 {name=MPE2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3720 0 1 {name=l143 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 3750 0 0 {name=l144 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 20 3780 0 1 {name=l145 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 20 3750 0 1 {name=l146 sig_type=std_logic lab=VDDD}
T {drives the bottom-plate switch gates} -60 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3750 0 0 {name=MNE2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 3720 0 1 {name=l147 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 280 3750 0 0 {name=l148 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 320 3780 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3750 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPDB2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3970 0 1 {name=l151 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 4000 0 0 {name=l152 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 20 4030 0 1 {name=l153 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 20 4000 0 1 {name=l154 sig_type=std_logic lab=VDDD}
T {L 2 um PMOS delays the late phase about 5 ns after the early one} -60 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4000 0 0 {name=MNDB2
l=3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 3970 0 1 {name=l155 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 280 4000 0 0 {name=l156 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 320 4030 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4000 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 4000 0 0 {name=CB2
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 3970 0 0 {name=l159 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1200 4030 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {75 fF delay load} 1140 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4250 0 0 {name=MPRB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4220 0 1 {name=l161 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 4250 0 0 {name=l162 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 20 4280 0 1 {name=l163 sig_type=std_logic lab=W2}
C {lab_pin.sym} 20 4250 0 1 {name=l164 sig_type=std_logic lab=VDDD}
T {restores the slow edge} -60 4300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4250 0 0 {name=MNRB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 4220 0 1 {name=l165 sig_type=std_logic lab=W2}
C {lab_pin.sym} 280 4250 0 0 {name=l166 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 320 4280 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4250 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPLB2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4470 0 1 {name=l169 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 4500 0 0 {name=l170 sig_type=std_logic lab=W2}
C {lab_pin.sym} 20 4530 0 1 {name=l171 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 4500 0 1 {name=l172 sig_type=std_logic lab=VDDD}
T {sized as PH1 so both phases match} -60 4550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4500 0 0 {name=MNLB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 4470 0 1 {name=l173 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 280 4500 0 0 {name=l174 sig_type=std_logic lab=W2}
C {lab_pin.sym} 320 4530 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4500 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4750 0 0 {name=MPL2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4720 0 1 {name=l177 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 4750 0 0 {name=l178 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 4780 0 1 {name=l179 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 4750 0 1 {name=l180 sig_type=std_logic lab=VDDD}
T {sized as PH1 so both phases match} -60 4800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4750 0 0 {name=MNL2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 4720 0 1 {name=l181 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 280 4750 0 0 {name=l182 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 320 4780 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4750 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {LOGIC CLOCK} -200 4850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MPKB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4970 0 1 {name=l185 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 5000 0 0 {name=l186 sig_type=std_logic lab=W2}
C {lab_pin.sym} 20 5030 0 1 {name=l187 sig_type=std_logic lab=CLKLB}
C {lab_pin.sym} 20 5000 0 1 {name=l188 sig_type=std_logic lab=VDDD}
T {taps phase 2 so CLKL rises with PH2} -60 5050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5000 0 0 {name=MNKB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 4970 0 1 {name=l189 sig_type=std_logic lab=CLKLB}
C {lab_pin.sym} 280 5000 0 0 {name=l190 sig_type=std_logic lab=W2}
C {lab_pin.sym} 320 5030 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 5000 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5250 0 0 {name=MPK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5220 0 1 {name=l193 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 5250 0 0 {name=l194 sig_type=std_logic lab=CLKLB}
C {lab_pin.sym} 20 5280 0 1 {name=l195 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 20 5250 0 1 {name=l196 sig_type=std_logic lab=VDDD}
T {drives the logic clock input} -60 5300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5250 0 0 {name=MNK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 5220 0 1 {name=l197 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 280 5250 0 0 {name=l198 sig_type=std_logic lab=CLKLB}
C {lab_pin.sym} 320 5280 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 5250 0 1 {name=l200 sig_type=std_logic lab=VSS}
