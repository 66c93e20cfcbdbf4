v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=DAC}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=VCM}
C {iopin.sym} -600 -880 0 0 {name=p3 lab=SUM1}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=OUT1}
C {iopin.sym} -600 -820 0 0 {name=p17 lab=OA1}
C {iopin.sym} -600 -800 0 0 {name=p5 lab=SUM2}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=OUT2}
C {opin.sym} -600 -740 0 0 {name=p18 lab=OUT2S}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=PH1}
C {ipin.sym} -600 -680 0 0 {name=p8 lab=PH1B}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=PH1E}
C {ipin.sym} -600 -600 0 0 {name=p10 lab=PH1EB}
C {ipin.sym} -600 -560 0 0 {name=p11 lab=PH2}
C {ipin.sym} -600 -520 0 0 {name=p12 lab=PH2B}
C {ipin.sym} -600 -480 0 0 {name=p13 lab=PH2E}
C {ipin.sym} -600 -440 0 0 {name=p14 lab=PH2EB}
C {iopin.sym} -600 -400 0 0 {name=p15 lab=VDDD}
C {iopin.sym} -600 -360 0 0 {name=p16 lab=VSS}
T {INPUT BRANCH} -200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {NMOS L 0.5 um: DAC node at most 0.45 V, so the gate has 0.6 V overdrive} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CIN
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=B1}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=TIN}
T {unit 200 fF, sets the DC gain against CFB} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNINR
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=TIN}
C {lab_pin.sym} -20 250 0 0 {name=l8 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 280 0 1 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPINR
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 220 0 1 {name=l11 sig_type=std_logic lab=TIN}
C {lab_pin.sym} 280 250 0 0 {name=l12 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 320 280 0 1 {name=l13 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 250 0 1 {name=l14 sig_type=std_logic lab=VDDD}
T {OUT2 FEEDBACK BRANCH} -200 350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CFB
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 470 0 0 {name=l15 sig_type=std_logic lab=B1}
C {lab_pin.sym} 600 530 0 0 {name=l16 sig_type=std_logic lab=TFB}
T {unit 200 fF, equal to CIN for unity gain} 540 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNFBS
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=TFB}
C {lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPFBS
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 1 {name=l21 sig_type=std_logic lab=TFB}
C {lab_pin.sym} 280 500 0 0 {name=l22 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 320 530 0 1 {name=l23 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 320 500 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNFBR
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l25 sig_type=std_logic lab=TFB}
C {lab_pin.sym} -20 750 0 0 {name=l26 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 780 0 1 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 750 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MPFBR
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 720 0 1 {name=l29 sig_type=std_logic lab=TFB}
C {lab_pin.sym} 280 750 0 0 {name=l30 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 780 0 1 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 750 0 1 {name=l32 sig_type=std_logic lab=VDDD}
T {DAMPING BRANCH} -200 850 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CD
model=cap_cmim
w=13.72e-6
l=13.72e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 970 0 0 {name=l33 sig_type=std_logic lab=B1}
C {lab_pin.sym} 600 1030 0 0 {name=l34 sig_type=std_logic lab=TD}
T {285 fF: pole radius 0.8 with CI1 and the 0.896 that OUT1 keeps in ph1} 540 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNDS
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l35 sig_type=std_logic lab=TD}
C {lab_pin.sym} -20 1000 0 0 {name=l36 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1030 0 1 {name=l37 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 1000 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPDS
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 1 {name=l39 sig_type=std_logic lab=TD}
C {lab_pin.sym} 280 1000 0 0 {name=l40 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 320 1030 0 1 {name=l41 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 320 1000 0 1 {name=l42 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNDR
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1220 0 1 {name=l43 sig_type=std_logic lab=TD}
C {lab_pin.sym} -20 1250 0 0 {name=l44 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 1280 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1250 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MPDR
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1220 0 1 {name=l47 sig_type=std_logic lab=TD}
C {lab_pin.sym} 280 1250 0 0 {name=l48 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 1280 0 1 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 1250 0 1 {name=l50 sig_type=std_logic lab=VDDD}
T {OFFSET BRANCH} -200 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=COFF
model=cap_cmim
w=8.161e-6
l=8.161e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 1470 0 0 {name=l51 sig_type=std_logic lab=B1}
C {lab_pin.sym} 600 1530 0 0 {name=l52 sig_type=std_logic lab=TOFF}
T {half unit (100 fF) gives 0.3 V from VCM to VSS; about 0.7 fF more centres the set-point over the corners and levels} 540 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNOFS
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l53 sig_type=std_logic lab=TOFF}
C {lab_pin.sym} -20 1500 0 0 {name=l54 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {NMOS to VSS needs no PMOS} -60 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MNOFR
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1720 0 1 {name=l57 sig_type=std_logic lab=TOFF}
C {lab_pin.sym} -20 1750 0 0 {name=l58 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 1780 0 1 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1750 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=MPOFR
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1720 0 1 {name=l61 sig_type=std_logic lab=TOFF}
C {lab_pin.sym} 280 1750 0 0 {name=l62 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 1780 0 1 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 1750 0 1 {name=l64 sig_type=std_logic lab=VDDD}
T {OTA1 SUMMING NODE} -200 1850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNB1U
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 1 {name=l65 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 2000 0 0 {name=l66 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 20 2030 0 1 {name=l67 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 20 2000 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {TG 1/1.3 um: NMOS and PMOS channel charge cancel at tt, and the ph2 gate takes back what this one leaves} -60 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MPB1U
l=0.3u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1970 0 1 {name=l69 sig_type=std_logic lab=B1}
C {lab_pin.sym} 280 2000 0 0 {name=l70 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 320 2030 0 1 {name=l71 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 320 2000 0 1 {name=l72 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MNB1S
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2220 0 1 {name=l73 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 2250 0 0 {name=l74 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 20 2280 0 1 {name=l75 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 20 2250 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {TG 1/1.3 um: NMOS and PMOS channel charge cancel at tt, 0.9 pF settles in 25 ns at ss_cold} -60 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 0 0 {name=MPB1S
l=0.3u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 2220 0 1 {name=l77 sig_type=std_logic lab=B1}
C {lab_pin.sym} 280 2250 0 0 {name=l78 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 320 2280 0 1 {name=l79 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 320 2250 0 1 {name=l80 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 600 2500 0 0 {name=CI1
model=cap_cmim
w=21.7e-6
l=21.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 2470 0 0 {name=l81 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 600 2530 0 0 {name=l82 sig_type=std_logic lab=OUT1}
T {710 fF: CI1 + CD = 4.97 CFB sets b = 0.20, and OTA2's offset gain of 2.0} 540 2550 0 0 0.15 0.15 {}
T {SECOND INTEGRATOR} -200 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 2750 0 0 {name=CC
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 2720 0 0 {name=l83 sig_type=std_logic lab=B2}
C {lab_pin.sym} 600 2780 0 0 {name=l84 sig_type=std_logic lab=TC}
T {unit 200 fF} 540 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2750 0 0 {name=MNCS
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2720 0 1 {name=l85 sig_type=std_logic lab=TC}
C {lab_pin.sym} -20 2750 0 0 {name=l86 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 2780 0 1 {name=l87 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 2750 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2750 0 0 {name=MPCS
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 2720 0 1 {name=l89 sig_type=std_logic lab=TC}
C {lab_pin.sym} 280 2750 0 0 {name=l90 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 2780 0 1 {name=l91 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 320 2750 0 1 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNCR
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2970 0 1 {name=l93 sig_type=std_logic lab=TC}
C {lab_pin.sym} -20 3000 0 0 {name=l94 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 3030 0 1 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 3000 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {TG L 0.3 um: under 18 kohm at 0.6 V at ss_cold} -60 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MPCR
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 2970 0 1 {name=l97 sig_type=std_logic lab=TC}
C {lab_pin.sym} 280 3000 0 0 {name=l98 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 320 3030 0 1 {name=l99 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 3000 0 1 {name=l100 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=MNB2R
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3220 0 1 {name=l101 sig_type=std_logic lab=B2}
C {lab_pin.sym} -20 3250 0 0 {name=l102 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 20 3280 0 1 {name=l103 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 3250 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {TG 0.5/0.65 um: half of the B1 switches for a 200 fF branch} -60 3300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3250 0 0 {name=MPB2R
l=0.3u
w=0.65u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 3220 0 1 {name=l105 sig_type=std_logic lab=B2}
C {lab_pin.sym} 280 3250 0 0 {name=l106 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 320 3280 0 1 {name=l107 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 3250 0 1 {name=l108 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MNB2S
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3470 0 1 {name=l109 sig_type=std_logic lab=B2}
C {lab_pin.sym} -20 3500 0 0 {name=l110 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 20 3530 0 1 {name=l111 sig_type=std_logic lab=SUM2}
C {lab_pin.sym} 20 3500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {TG 0.5/0.65 um: half of the B1 switches for a 200 fF branch} -60 3550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3500 0 0 {name=MPB2S
l=0.3u
w=0.65u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 3470 0 1 {name=l113 sig_type=std_logic lab=B2}
C {lab_pin.sym} 280 3500 0 0 {name=l114 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 320 3530 0 1 {name=l115 sig_type=std_logic lab=SUM2}
C {lab_pin.sym} 320 3500 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 600 3750 0 0 {name=CI2
model=cap_cmim
w=17.65e-6
l=17.65e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 3720 0 0 {name=l117 sig_type=std_logic lab=SUM2}
C {lab_pin.sym} 600 3780 0 0 {name=l118 sig_type=std_logic lab=OUT2}
T {470 fF: c = 0.43, bc times the share 0.896 = 0.077 places the poles} 540 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3750 0 0 {name=CL2
model=cap_cmim
w=36.46e-6
l=36.46e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 3720 0 0 {name=l119 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1200 3780 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {2 pF holds the sampling kick on OUT2 under 20 mV} 1140 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=CL1
model=cap_cmim
w=25.7e-6
l=25.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 2470 0 0 {name=l121 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1200 2530 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {1 pF on OUT1: the floating OUT1 keeps 0.896 of its charge when CC joins it in ph1, and the kick of each branch stays small in ph2} 1140 2550 0 0 0.15 0.15 {}
T {OTA1 OUTPUT} -200 3850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MNUG
l=0.3u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3970 0 1 {name=l123 sig_type=std_logic lab=OA1}
C {lab_pin.sym} -20 4000 0 0 {name=l124 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 20 4030 0 1 {name=l125 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 20 4000 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {TG 2.5/1.735 um: the charge that its SUM1 side keeps follows OTA1's speed, cold against hot, so the gate is as small as the ph1 loop allows (62.9 deg at ss_cold)} -60 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=MPUG
l=0.3u
w=1.735u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 3970 0 1 {name=l127 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 280 4000 0 0 {name=l128 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 320 4030 0 1 {name=l129 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 320 4000 0 1 {name=l130 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4250 0 0 {name=MNO1
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4220 0 1 {name=l133 sig_type=std_logic lab=OA1}
C {lab_pin.sym} -20 4250 0 0 {name=l134 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 20 4280 0 1 {name=l135 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 4250 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {TG 2/1.68 um: OTA1 onto OUT1 in ph2; NMOS and PMOS charge on OUT1 cancel at tt} -60 4300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4250 0 0 {name=MPO1
l=0.3u
w=1.68u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 4220 0 1 {name=l137 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 280 4250 0 0 {name=l138 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 320 4280 0 1 {name=l139 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 320 4250 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1200 4000 0 0 {name=CS1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 3970 0 0 {name=l143 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 1200 4030 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {500 fF on SUM1 keeps OTA1's unity-gain loop of ph1 below its mirror pole at ss_cold} 1140 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4000 0 0 {name=MNUGD
l=0.3u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 3970 0 1 {name=l145 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 580 4000 0 0 {name=l146 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 620 4030 0 1 {name=l147 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 620 4000 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {dummies on SUM1: PMOS half of the gate, NMOS 0.56 of it, which balances the 1.08 V corners against the 1.32 V ones} 540 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4000 0 0 {name=MPUGD
l=0.3u
w=0.8675u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 3970 0 1 {name=l149 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 880 4000 0 0 {name=l150 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 920 4030 0 1 {name=l151 sig_type=std_logic lab=SUM1}
C {lab_pin.sym} 920 4000 0 1 {name=l152 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4250 0 0 {name=MNO1D
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 4220 0 1 {name=l153 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 580 4250 0 0 {name=l154 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 620 4280 0 1 {name=l155 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 620 4250 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {half-size dummies on OUT1 take back the charge that each half of OTA1's output gate leaves there} 540 4300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4250 0 0 {name=MPO1D
l=0.3u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 4220 0 1 {name=l157 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 880 4250 0 0 {name=l158 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 920 4280 0 1 {name=l159 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 920 4250 0 1 {name=l160 sig_type=std_logic lab=VDDD}
T {OUTPUT SAMPLING SWITCH} -200 4450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MNOS
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4570 0 1 {name=l161 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} -20 4600 0 0 {name=l162 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 4630 0 1 {name=l163 sig_type=std_logic lab=OUT2S}
C {lab_pin.sym} 20 4600 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {the RC sees OUT2 only in PH1, after PH2 has settled it, so CFB's kick in PH2 stays out of VSET} -60 4650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4600 0 0 {name=MPOS
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 4570 0 1 {name=l165 sig_type=std_logic lab=OUT2S}
C {lab_pin.sym} 280 4600 0 0 {name=l166 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 320 4630 0 1 {name=l167 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 320 4600 0 1 {name=l168 sig_type=std_logic lab=VDDD}
T {TG of the others' size: a few kohm against the RC's 51 kohm} 240 4650 0 0 0.15 0.15 {}
