v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {loop filter} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=53.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=ZERO}
T {14k, same width as the bias resistor} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1A model=cap_cmim w=77e-6 l=77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=ZERO}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
T {C1 half, 9 pF} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1B model=cap_cmim w=77e-6 l=77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=ZERO}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=VSS}
T {C1 half, 9 pF} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=16.2e-6 l=16.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
T {0.4 pF, the well adds about 0.6 pF} 640 -60 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=VSS}
