v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -360 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 -320 0 0 {name=p3 lab=VBPC}
C {opin.sym} -400 -280 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VBNC}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VBPO}
C {opin.sym} -400 -160 0 0 {name=p7 lab=VBPCO}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
T {UNIT CELL REFERENCE} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MR1
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=XR}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {copy of a unit M1 segment, 2.5 uA at gm/Id 11} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MR2
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=XR}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {copy of a unit M1 segment} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MR3
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 0 0 1 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {copy of a unit M1 segment} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MR4
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 0 0 1 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=XR}
C {lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {copy of a unit M1 segment} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MR5
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 0 {name=l17 sig_type=std_logic lab=XR}
C {lab_pin.sym} -20 420 0 1 {name=l18 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 450 0 0 {name=l19 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 420 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {copy of the unit M2 cascode} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 420 0 0 {name=RF
w=1e-6
l=38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 390 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 700 450 0 0 {name=l22 sig_type=std_logic lab=VBP}
T {10 kohm carries no DC current and filters VBP with its load} 740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 420 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 390 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1400 450 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {2.4 pF so that VBP follows VDDA} 1440 470 0 0 0.2 0.2 {}
T {UNIT CASCODE BIAS} -40 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MC
l=3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1040 0 1 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1070 0 0 {name=l27 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1040 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {W/L 1/3 at 2.5 uA leaves the unit M1 about 0.2 V of Vds at ss_cold} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1040 0 0 {name=NC1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1010 0 0 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 680 1040 0 1 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 720 1070 0 0 {name=l31 sig_type=std_logic lab=YC}
C {lab_pin.sym} 720 1040 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cascode keeps the sink current independent of VBPC} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=NC2
l=2u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1010 0 0 {name=l33 sig_type=std_logic lab=YC}
C {lab_pin.sym} 1380 1040 0 1 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 1070 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1040 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {one OTA tail finger at 2.5 uA} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=C2
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 1010 0 0 {name=l37 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2100 1070 0 0 {name=l38 sig_type=std_logic lab=VDDA}
T {2.4 pF to VDDA} 2140 1090 0 0 0.2 0.2 {}
T {OTA NMOS BIAS} -40 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=MS1
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1660 0 1 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1690 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1660 0 0 {name=l42 sig_type=std_logic lab=VDDA}
T {unit M1 segment at 2.5 uA, no cascode so that no zero-current state exists} 40 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1660 0 0 {name=MS2
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1630 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 1660 0 1 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 1690 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 1660 0 0 {name=l46 sig_type=std_logic lab=VDDA}
T {unit M1 segment at 2.5 uA} 740 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1660 0 0 {name=NB
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1630 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1380 1660 0 1 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 1690 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1660 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {two OTA tail fingers at 5 uA} 1440 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1660 0 0 {name=MT
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1630 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2080 1660 0 1 {name=l52 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 1690 0 0 {name=l53 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2120 1660 0 0 {name=l54 sig_type=std_logic lab=VDDA}
T {unit M1 segment feeds 2.5 uA into VBNC} 2140 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=NT
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 0 {name=l55 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -20 2080 0 1 {name=l56 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 2110 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {strong inversion puts VBNC about 0.15 V above a cascode Vgs} 40 2130 0 0 0.2 0.2 {}
T {OTA PMOS BIAS} -40 2580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=NO1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2670 0 0 {name=l59 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} -20 2700 0 1 {name=l60 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 2730 0 0 {name=l61 sig_type=std_logic lab=YO}
C {lab_pin.sym} 20 2700 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {cascode keeps the 5 uA ratio to the OTA tail} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=NO2
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2670 0 0 {name=l63 sig_type=std_logic lab=YO}
C {lab_pin.sym} 680 2700 0 1 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 2730 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2700 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {two OTA tail fingers at 5 uA} 740 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2700 0 0 {name=MO
l=1u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2670 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 2700 0 1 {name=l68 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 1420 2730 0 0 {name=l69 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 1420 2700 0 0 {name=l70 sig_type=std_logic lab=VDDA}
T {two OTA fold-source fingers at 5 uA} 1440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2700 0 0 {name=C3
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 2670 0 0 {name=l71 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 2100 2730 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {2.4 pF to VDDA} 2140 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=NOC1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3090 0 0 {name=l73 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} -20 3120 0 1 {name=l74 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 3150 0 0 {name=l75 sig_type=std_logic lab=YOC}
C {lab_pin.sym} 20 3120 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {cascode of the VBPCO sink} 40 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3120 0 0 {name=NOC2
l=2u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 3090 0 0 {name=l77 sig_type=std_logic lab=YOC}
C {lab_pin.sym} 680 3120 0 1 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 3150 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 3120 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {one OTA tail finger at 2.5 uA} 740 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3120 0 0 {name=MOC
l=2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 3090 0 0 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 3120 0 1 {name=l82 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 1420 3150 0 0 {name=l83 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 1420 3120 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {W/L 1.5 at 2.5 uA leaves the fold source 0.1 to 0.15 V of Vds} 1440 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3120 0 0 {name=C4
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 3090 0 0 {name=l85 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 2100 3150 0 0 {name=l86 sig_type=std_logic lab=VDDA}
T {2.4 pF to VDDA} 2140 3170 0 0 0.2 0.2 {}
