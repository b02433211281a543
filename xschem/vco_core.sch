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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=224u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=420p as=43.76p pd=434u ps=253.9u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=WELL}
T {pair: minimum L for the tank budget, 3.75 um drains tune with WELL} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M2 l=0.13u w=224u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=420p as=43.76p pd=434u ps=253.9u}
C {lab_pin.sym} 20 330 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=CS}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=WELL}
T {pair: as M1} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.26u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=72.96p as=75.36p pd=402.2u ps=418.8u}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=CS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TAILG}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {tail: 48 x the replica tail, 2L for flicker} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l13 lab=CS}
C {lab_pin.sym} 600 330 0 0 {name=l14 lab=VSS}
T {CS bypass, 5.8 pF against the 2f ripple} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2 model=cap_cmim w=18.1e-6 l=18.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 800 330 0 0 {name=l16 lab=TAILG}
T {holds the tail gate against CS kickback} 840 290 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 0 630 0 0 {name=l20 lab=VSS}
T {OUTP to coil and bank, 100 um} 40 590 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 200 570 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 200 630 0 0 {name=l22 lab=VSS}
T {OUTN to coil and bank, 100 um} 240 590 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 400 570 0 0 {name=l23 lab=CS}
C {lab_pin.sym} 400 630 0 0 {name=l24 lab=VSS}
C {capa.sym} 600 600 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 600 570 0 0 {name=l25 lab=WELL}
C {lab_pin.sym} 600 630 0 0 {name=l26 lab=VSS}
T {WELL from the loop filter, 100 um} 640 590 0 0 0.2 0.2 {}
