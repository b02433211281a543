v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LC core} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=WELL}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=TAILG}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=224u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=420p as=39.44p pd=322u ps=135.7u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=WELL}
T {pair: 4 um fingers, drains drawn to 420 um2 for the well tuning} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=224u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=420p as=39.44p pd=322u ps=135.7u}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=CS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=WELL}
T {pair: as M1} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.26u w=1440u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=244.8p as=246.8p pd=801.6u ps=808.3u}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=CS}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=TAILG}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {tail: 240 x the replica finger, 2L for flicker} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=CS}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=VSS}
T {CS bypass, 5.8 pF against the 2f ripple} 1240 -10 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=VSS}
T {OUTP to coil and bank, 100 um} 1640 -10 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=VSS}
T {OUTN to coil and bank, 100 um} 2040 -10 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 lab=CS}
C {lab_pin.sym} 2400 30 0 0 {name=l20 lab=VSS}
C {capa.sym} 2800 0 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l21 lab=WELL}
C {lab_pin.sym} 2800 30 0 0 {name=l22 lab=VSS}
T {WELL from the loop filter, 100 um} 2840 -10 0 0 0.2 0.2 {}
