v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Toggle flop} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=RSTB}
C {opin.sym} -400 -180 0 0 {name=p5 lab=Q}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=Q}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=QB}
T {toggles on each rising CK, Q low in reset} 60 60 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 800 -30 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 800 30 0 0 {name=l7 lab=VSS}
T {5 um feedback} 860 40 0 0 0.2 0.2 {}
