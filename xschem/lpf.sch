v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {loop filter} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=37.45e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=ZERO}
T {9.75k: least phase margin 54.6 deg at ff_cold and bandwidth up to 4.24 MHz at ss_hot on the model bench's plants; the bias resistor's width so that Icp*R1 tracks} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1A model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=ZERO}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
T {C1 third, 7.98 pF, the kit's 8 pF device limit} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1B model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=ZERO}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=VSS}
T {C1 third, 7.98 pF} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1C model=cap_cmim w=72.9e-6 l=72.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=ZERO}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
T {C1 third, 7.98 pF; 24 pF raises the damping of the low-gain bands} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {0.2 pF, the well and the pump add about 1.0 pF; small to keep phase margin} 840 -60 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=VSS}
