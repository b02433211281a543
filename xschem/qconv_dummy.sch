v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Converter dummy: the feedback converter's input stage with a stand-in for its first inverter} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
T {60 fF, as in the lane converter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GN}
T {as C1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RG1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=GP}
T {5 kohm, settles the gates in 1 ns} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RG2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=GN}
T {as RG1} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RB w=0.5e-6 l=78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 0 280 0 0 {name=l10 lab=VB}
T {sets VB near 0.9 V with 7 uA} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MR l=0.2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.085p as=0.085p pd=1.18u ps=1.18u}
C {lab_pin.sym} 420 220 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 380 250 0 0 {name=l12 lab=VB}
C {lab_pin.sym} 420 280 0 1 {name=l13 lab=SR}
C {lab_pin.sym} 420 250 0 1 {name=l14 lab=VSS}
T {pair replica at 1/20 of its width} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=RR w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l15 lab=SR}
C {lab_pin.sym} 800 280 0 0 {name=l16 lab=VSS}
T {about 52 times RT} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.95p as=1.7p pd=5.76u ps=11.36u}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=D1}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=S}
C {lab_pin.sym} 20 500 0 1 {name=l26 lab=VSS}
T {5/0.2 um, as in the feedback converter} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M2 l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.95p as=1.7p pd=5.76u ps=11.36u}
C {lab_pin.sym} 420 470 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 380 500 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 420 530 0 1 {name=l29 lab=S}
C {lab_pin.sym} 420 500 0 1 {name=l30 lab=VSS}
T {as M1} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RT w=6e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l31 lab=S}
C {lab_pin.sym} 800 530 0 0 {name=l32 lab=VSS}
T {about 0.4 mA of tail at tt, set for the count at ss, -40 C, 1.14 V; paid again in the dummy} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 0 780 0 0 {name=l46 lab=A2}
T {60 fF on D2, as the feedback converter's first coupling} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 750 0 0 {name=CA2 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 720 0 0 {name=l53 lab=A2}
C {lab_pin.sym} 1600 780 0 0 {name=l54 lab=VSS}
T {10 fF: stands for the feedback converter's first inverter on D2, set with RA2 for the INN match at every corner} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 750 0 0 {name=RA2 w=0.5e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 720 0 0 {name=l55 lab=A2}
C {lab_pin.sym} 2000 780 0 0 {name=l56 lab=VSS}
T {2.7 kohm, with CA2} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MM1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.2p as=2.2p pd=14.2u ps=14.2u}
C {lab_pin.sym} 1220 220 0 1 {name=lm11 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=lm12 lab=D1}
C {lab_pin.sym} 1220 280 0 1 {name=lm13 lab=D1}
C {lab_pin.sym} 1220 250 0 1 {name=lm14 lab=VDD}
T {as in the feedback converter} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MM2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.2p as=2.2p pd=14.2u ps=14.2u}
C {lab_pin.sym} 1620 220 0 1 {name=lm21 lab=VDD}
C {lab_pin.sym} 1580 250 0 0 {name=lm22 lab=D1}
C {lab_pin.sym} 1620 280 0 1 {name=lm23 lab=D2}
C {lab_pin.sym} 1620 250 0 1 {name=lm24 lab=VDD}
T {as in the feedback converter} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RDC w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 0 {name=lm31 lab=D2}
C {lab_pin.sym} 2000 280 0 0 {name=lm32 lab=D1}
T {as in the feedback converter} 2060 290 0 0 0.2 0.2 {}
