v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname pair_w=@pair_w pair_l=@pair_l pair_ng=@pair_ng source_w=@source_w source_l=@source_l source_ng=@source_ng sink_w=@sink_w sink_l=@sink_l sink_ng=@sink_ng"
template="name=x1 pair_w=2u pair_l=0.5u pair_ng=1 source_w=6u source_l=1u source_ng=1 sink_w=1u sink_l=4u sink_ng=1"
}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=FOLDL}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=FOLDR}
C {opin.sym} -400 -320 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VBPO}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBPCO}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {MB1, MB2, MB4, MB5, MB8 and MB9 take their sizes from cell parameters, whose defaults are the first cut} -40 -50 0 0 0.2 0.2 {}
T {PMOS CASCODE BOOST} -40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MB1
l='pair_l'
w='pair_w'
ng='pair_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 0 {name=l123 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 120 0 1 {name=l124 sig_type=std_logic lab=FOLDL}
C {lab_pin.sym} 20 150 0 0 {name=l125 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 120 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {NMOS pair senses FOLDL and FOLDR near VDDA minus 0.16 V} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MB2
l='pair_l'
w='pair_w'
ng='pair_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 90 0 0 {name=l127 sig_type=std_logic lab=P2}
C {lab_pin.sym} 680 120 0 1 {name=l128 sig_type=std_logic lab=FOLDR}
C {lab_pin.sym} 720 150 0 0 {name=l129 sig_type=std_logic lab=TB}
C {lab_pin.sym} 720 120 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {matches MB1} 740 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MB3
l=2u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 90 0 0 {name=l131 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1380 120 0 1 {name=l132 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 150 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 120 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {half a tail finger, 1.25 uA} 1440 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 120 0 0 {name=CGP
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 90 0 0 {name=l135 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2100 150 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {2.4 pF to VDDA slows the boost loop to about 1 MHz and holds the cascode Vsg under supply ripple} 2140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MB4
l='source_l'
w='source_w'
ng='source_ng'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 540 0 1 {name=l138 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 20 570 0 0 {name=l139 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 540 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {half a fold finger, 1.25 uA} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 540 0 0 {name=MB5
l='source_l'
w='source_w'
ng='source_ng'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 540 0 1 {name=l142 sig_type=std_logic lab=VBPO}
C {lab_pin.sym} 720 570 0 0 {name=l143 sig_type=std_logic lab=P2}
C {lab_pin.sym} 720 540 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {matches MB4} 740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=MB6
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 510 0 0 {name=l145 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1380 540 0 1 {name=l146 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 1420 570 0 0 {name=l147 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1420 540 0 0 {name=l148 sig_type=std_logic lab=VDDA}
T {folds the pair current down, about 0.6 uA} 1440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=MB7
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 510 0 0 {name=l149 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2080 540 0 1 {name=l150 sig_type=std_logic lab=VBPCO}
C {lab_pin.sym} 2120 570 0 0 {name=l151 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2120 540 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {matches MB6} 2140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MB8
l='sink_l'
w='sink_w'
ng='sink_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 0 {name=l153 sig_type=std_logic lab=Q1S}
C {lab_pin.sym} -20 960 0 1 {name=l154 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 990 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {long lower half of a self-cascode mirror keeps both sides at equal Vds} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=MB9
l='sink_l'
w='sink_w'
ng='sink_ng'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 930 0 0 {name=l157 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 680 960 0 1 {name=l158 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 720 990 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 960 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {matches MB8} 740 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MB10
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 930 0 0 {name=l161 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1380 960 0 1 {name=l162 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1420 990 0 0 {name=l163 sig_type=std_logic lab=Q1S}
C {lab_pin.sym} 1420 960 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {wide upper half of the self-cascode} 1440 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=MB11
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 930 0 0 {name=l165 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2080 960 0 1 {name=l166 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 2120 990 0 0 {name=l167 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 2120 960 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {matches MB10} 2140 1010 0 0 0.2 0.2 {}
