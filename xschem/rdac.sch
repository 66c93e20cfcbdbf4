v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DAC LOAD} -160 -140 0 0 0.3 0.3 {}
T {w 2 um keeps the sheet and end errors small; l 38.4 um gives 5 kohm at tt} 40 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=DAC}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=2e-6
l=38.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=DAC}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
