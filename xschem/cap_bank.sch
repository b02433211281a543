v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {capacitor bank: MIM-switch-MIM bits, their ground, precharge, top-up and bias switches} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=BS0}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=BS1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=BS2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=BS3}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=BS4}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=BS5}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=G0}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=G1}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=G2}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=G3}
C {ipin.sym} -400 20 0 0 {name=p15 lab=G4}
C {ipin.sym} -400 50 0 0 {name=p16 lab=G5}
C {ipin.sym} -400 80 0 0 {name=p17 lab=BN0}
C {ipin.sym} -400 110 0 0 {name=p18 lab=BN1}
C {ipin.sym} -400 140 0 0 {name=p19 lab=BN2}
C {ipin.sym} -400 170 0 0 {name=p20 lab=BN3}
C {ipin.sym} -400 200 0 0 {name=p21 lab=BN4}
C {ipin.sym} -400 230 0 0 {name=p22 lab=BN5}
C {ipin.sym} -400 260 0 0 {name=p23 lab=K0}
C {ipin.sym} -400 290 0 0 {name=p24 lab=K1}
C {ipin.sym} -400 320 0 0 {name=p25 lab=K2}
C {ipin.sym} -400 350 0 0 {name=p26 lab=K3}
C {ipin.sym} -400 380 0 0 {name=p27 lab=K4}
C {ipin.sym} -400 410 0 0 {name=p28 lab=K5}
C {ipin.sym} -400 440 0 0 {name=p29 lab=R0}
C {ipin.sym} -400 470 0 0 {name=p30 lab=R1}
C {ipin.sym} -400 500 0 0 {name=p31 lab=R2}
C {ipin.sym} -400 530 0 0 {name=p32 lab=R3}
C {ipin.sym} -400 560 0 0 {name=p33 lab=R4}
C {ipin.sym} -400 590 0 0 {name=p34 lab=R5}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RK1 w=2e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VBK}
T {off-node bias divider, 9k} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RK2 w=2e-6 l=84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VBK}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSS}
T {11k: VBK = 0.55 VDD} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CK model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VBK}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=VSS}
T {7.8 pF: charge for a clearing bit} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CA0 model=cap_cmim w=2.5e-6 l=3.025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=A0}
T {bit 0: 1 unit, area x 1.210 against the fixed parasitics} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CN0 model=cap_cmim w=2.5e-6 l=3.025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS0 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.176p as=2.176p pd=13.48u ps=13.48u}
C {lab_pin.sym} 2020 -30 0 0 {name=l11 lab=A0}
C {lab_pin.sym} 1980 0 0 0 {name=l12 lab=BS0}
C {lab_pin.sym} 2020 30 0 0 {name=l13 lab=N0}
C {lab_pin.sym} 2020 0 0 0 {name=l14 lab=VSS}
T {switch} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MGA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2420 -30 0 0 {name=l15 lab=A0}
C {lab_pin.sym} 2380 0 0 0 {name=l16 lab=G0}
C {lab_pin.sym} 2420 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l18 lab=VSS}
T {grounds the nodes while the bit is set} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MGN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2820 -30 0 0 {name=l19 lab=N0}
C {lab_pin.sym} 2780 0 0 0 {name=l20 lab=G0}
C {lab_pin.sym} 2820 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MRA0 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.119p as=0.119p pd=1.38u ps=1.38u}
C {lab_pin.sym} 3220 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l24 lab=R0}
C {lab_pin.sym} 3220 30 0 0 {name=l25 lab=A0}
C {lab_pin.sym} 3220 0 0 0 {name=l26 lab=VSS}
T {precharges the nodes from VDD while the switch is still on} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MRN0 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.119p as=0.119p pd=1.38u ps=1.38u}
C {lab_pin.sym} 3620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l28 lab=R0}
C {lab_pin.sym} 3620 30 0 0 {name=l29 lab=N0}
C {lab_pin.sym} 3620 0 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MKA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 4020 -30 0 0 {name=l31 lab=A0}
C {lab_pin.sym} 3980 0 0 0 {name=l32 lab=K0}
C {lab_pin.sym} 4020 30 0 0 {name=l33 lab=VBK}
C {lab_pin.sym} 4020 0 0 0 {name=l34 lab=VSS}
T {restores VBK after the switch charge kicks the nodes down} 4040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MKN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 4420 -30 0 0 {name=l35 lab=N0}
C {lab_pin.sym} 4380 0 0 0 {name=l36 lab=K0}
C {lab_pin.sym} 4420 30 0 0 {name=l37 lab=VBK}
C {lab_pin.sym} 4420 0 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RA0 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l39 lab=A0}
C {lab_pin.sym} 0 330 0 0 {name=l40 lab=H0}
T {30k: holds a cleared bit's nodes at VBK} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RN0 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l41 lab=N0}
C {lab_pin.sym} 400 330 0 0 {name=l42 lab=H0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MH0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=H0}
C {lab_pin.sym} 780 300 0 0 {name=l44 lab=BN0}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=VBK}
C {lab_pin.sym} 820 300 0 0 {name=l46 lab=VSS}
T {bias on only while the bit is clear} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MHG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 270 0 0 {name=l47 lab=H0}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=G0}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CA1 model=cap_cmim w=2.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l76 lab=OUTP}
C {lab_pin.sym} 1200 630 0 0 {name=l77 lab=A1}
T {bit 1: 2 units, area x 1.100 against the fixed parasitics} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CN1 model=cap_cmim w=2.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l78 lab=OUTN}
C {lab_pin.sym} 1600 630 0 0 {name=l79 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS1 l=0.13u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.176p as=4.352p pd=7.08u ps=14.16u}
C {lab_pin.sym} 2020 570 0 0 {name=l80 lab=A1}
C {lab_pin.sym} 1980 600 0 0 {name=l81 lab=BS1}
C {lab_pin.sym} 2020 630 0 0 {name=l82 lab=N1}
C {lab_pin.sym} 2020 600 0 0 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MGA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2420 570 0 0 {name=l84 lab=A1}
C {lab_pin.sym} 2380 600 0 0 {name=l85 lab=G1}
C {lab_pin.sym} 2420 630 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2820 570 0 0 {name=l88 lab=N1}
C {lab_pin.sym} 2780 600 0 0 {name=l89 lab=G1}
C {lab_pin.sym} 2820 630 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MRA1 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.119p as=0.238p pd=1.03u ps=2.06u}
C {lab_pin.sym} 3220 570 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 3180 600 0 0 {name=l93 lab=R1}
C {lab_pin.sym} 3220 630 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 3220 600 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MRN1 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.119p as=0.238p pd=1.03u ps=2.06u}
C {lab_pin.sym} 3620 570 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 3580 600 0 0 {name=l97 lab=R1}
C {lab_pin.sym} 3620 630 0 0 {name=l98 lab=N1}
C {lab_pin.sym} 3620 600 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MKA1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.34p pd=1.18u ps=2.36u}
C {lab_pin.sym} 4020 570 0 0 {name=l100 lab=A1}
C {lab_pin.sym} 3980 600 0 0 {name=l101 lab=K1}
C {lab_pin.sym} 4020 630 0 0 {name=l102 lab=VBK}
C {lab_pin.sym} 4020 600 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=MKN1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.34p pd=1.18u ps=2.36u}
C {lab_pin.sym} 4420 570 0 0 {name=l104 lab=N1}
C {lab_pin.sym} 4380 600 0 0 {name=l105 lab=K1}
C {lab_pin.sym} 4420 630 0 0 {name=l106 lab=VBK}
C {lab_pin.sym} 4420 600 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RA1 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l108 lab=A1}
C {lab_pin.sym} 0 930 0 0 {name=l109 lab=H1}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RN1 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l110 lab=N1}
C {lab_pin.sym} 400 930 0 0 {name=l111 lab=H1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 870 0 0 {name=l112 lab=H1}
C {lab_pin.sym} 780 900 0 0 {name=l113 lab=BN1}
C {lab_pin.sym} 820 930 0 0 {name=l114 lab=VBK}
C {lab_pin.sym} 820 900 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MHG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 870 0 0 {name=l116 lab=H1}
C {lab_pin.sym} 1180 900 0 0 {name=l117 lab=G1}
C {lab_pin.sym} 1220 930 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CA2 model=cap_cmim w=5e-6 l=5.225e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 1200 1230 0 0 {name=l146 lab=A2}
T {bit 2: 4 units, area x 1.045 against the fixed parasitics} 1240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CN2 model=cap_cmim w=5e-6 l=5.225e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l147 lab=OUTN}
C {lab_pin.sym} 1600 1230 0 0 {name=l148 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MS2 l=0.13u w=25.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.352p as=6.528p pd=14.16u ps=21.24u}
C {lab_pin.sym} 2020 1170 0 0 {name=l149 lab=A2}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 lab=BS2}
C {lab_pin.sym} 2020 1230 0 0 {name=l151 lab=N2}
C {lab_pin.sym} 2020 1200 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MGA2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.68p pd=1.68u ps=3.36u}
C {lab_pin.sym} 2420 1170 0 0 {name=l153 lab=A2}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 lab=G2}
C {lab_pin.sym} 2420 1230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MGN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.68p pd=1.68u ps=3.36u}
C {lab_pin.sym} 2820 1170 0 0 {name=l157 lab=N2}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 lab=G2}
C {lab_pin.sym} 2820 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MRA2 l=0.13u w=1.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.238p as=0.357p pd=2.06u ps=3.09u}
C {lab_pin.sym} 3220 1170 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 3180 1200 0 0 {name=l162 lab=R2}
C {lab_pin.sym} 3220 1230 0 0 {name=l163 lab=A2}
C {lab_pin.sym} 3220 1200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=MRN2 l=0.13u w=1.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.238p as=0.357p pd=2.06u ps=3.09u}
C {lab_pin.sym} 3620 1170 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 3580 1200 0 0 {name=l166 lab=R2}
C {lab_pin.sym} 3620 1230 0 0 {name=l167 lab=N2}
C {lab_pin.sym} 3620 1200 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=MKA2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.51p pd=2.36u ps=3.54u}
C {lab_pin.sym} 4020 1170 0 0 {name=l169 lab=A2}
C {lab_pin.sym} 3980 1200 0 0 {name=l170 lab=K2}
C {lab_pin.sym} 4020 1230 0 0 {name=l171 lab=VBK}
C {lab_pin.sym} 4020 1200 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1200 0 0 {name=MKN2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.51p pd=2.36u ps=3.54u}
C {lab_pin.sym} 4420 1170 0 0 {name=l173 lab=N2}
C {lab_pin.sym} 4380 1200 0 0 {name=l174 lab=K2}
C {lab_pin.sym} 4420 1230 0 0 {name=l175 lab=VBK}
C {lab_pin.sym} 4420 1200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RA2 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l177 lab=A2}
C {lab_pin.sym} 0 1530 0 0 {name=l178 lab=H2}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RN2 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l179 lab=N2}
C {lab_pin.sym} 400 1530 0 0 {name=l180 lab=H2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 1470 0 0 {name=l181 lab=H2}
C {lab_pin.sym} 780 1500 0 0 {name=l182 lab=BN2}
C {lab_pin.sym} 820 1530 0 0 {name=l183 lab=VBK}
C {lab_pin.sym} 820 1500 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MHG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 1470 0 0 {name=l185 lab=H2}
C {lab_pin.sym} 1180 1500 0 0 {name=l186 lab=G2}
C {lab_pin.sym} 1220 1530 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CA3 model=cap_cmim w=5e-6 l=10.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l214 lab=OUTP}
C {lab_pin.sym} 1200 1830 0 0 {name=l215 lab=A3}
T {bit 3: 8 units, area x 1.015 against the fixed parasitics} 1240 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CN3 model=cap_cmim w=5e-6 l=10.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l216 lab=OUTN}
C {lab_pin.sym} 1600 1830 0 0 {name=l217 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MS3 l=0.13u w=51.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=8.704p as=10.88p pd=28.32u ps=35.4u}
C {lab_pin.sym} 2020 1770 0 0 {name=l218 lab=A3}
C {lab_pin.sym} 1980 1800 0 0 {name=l219 lab=BS3}
C {lab_pin.sym} 2020 1830 0 0 {name=l220 lab=N3}
C {lab_pin.sym} 2020 1800 0 0 {name=l221 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MGA3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=1.02p pd=3.36u ps=5.04u}
C {lab_pin.sym} 2420 1770 0 0 {name=l222 lab=A3}
C {lab_pin.sym} 2380 1800 0 0 {name=l223 lab=G3}
C {lab_pin.sym} 2420 1830 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 2420 1800 0 0 {name=l225 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MGN3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=1.02p pd=3.36u ps=5.04u}
C {lab_pin.sym} 2820 1770 0 0 {name=l226 lab=N3}
C {lab_pin.sym} 2780 1800 0 0 {name=l227 lab=G3}
C {lab_pin.sym} 2820 1830 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 2820 1800 0 0 {name=l229 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=MRA3 l=0.13u w=2.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.476p as=0.595p pd=4.12u ps=5.15u}
C {lab_pin.sym} 3220 1770 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 3180 1800 0 0 {name=l231 lab=R3}
C {lab_pin.sym} 3220 1830 0 0 {name=l232 lab=A3}
C {lab_pin.sym} 3220 1800 0 0 {name=l233 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1800 0 0 {name=MRN3 l=0.13u w=2.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.476p as=0.595p pd=4.12u ps=5.15u}
C {lab_pin.sym} 3620 1770 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 3580 1800 0 0 {name=l235 lab=R3}
C {lab_pin.sym} 3620 1830 0 0 {name=l236 lab=N3}
C {lab_pin.sym} 3620 1800 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1800 0 0 {name=MKA3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.85p pd=4.72u ps=5.9u}
C {lab_pin.sym} 4020 1770 0 0 {name=l238 lab=A3}
C {lab_pin.sym} 3980 1800 0 0 {name=l239 lab=K3}
C {lab_pin.sym} 4020 1830 0 0 {name=l240 lab=VBK}
C {lab_pin.sym} 4020 1800 0 0 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1800 0 0 {name=MKN3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.85p pd=4.72u ps=5.9u}
C {lab_pin.sym} 4420 1770 0 0 {name=l242 lab=N3}
C {lab_pin.sym} 4380 1800 0 0 {name=l243 lab=K3}
C {lab_pin.sym} 4420 1830 0 0 {name=l244 lab=VBK}
C {lab_pin.sym} 4420 1800 0 0 {name=l245 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RA3 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l246 lab=A3}
C {lab_pin.sym} 0 2130 0 0 {name=l247 lab=H3}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=RN3 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2070 0 0 {name=l248 lab=N3}
C {lab_pin.sym} 400 2130 0 0 {name=l249 lab=H3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 2070 0 0 {name=l250 lab=H3}
C {lab_pin.sym} 780 2100 0 0 {name=l251 lab=BN3}
C {lab_pin.sym} 820 2130 0 0 {name=l252 lab=VBK}
C {lab_pin.sym} 820 2100 0 0 {name=l253 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MHG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 2070 0 0 {name=l254 lab=H3}
C {lab_pin.sym} 1180 2100 0 0 {name=l255 lab=G3}
C {lab_pin.sym} 1220 2130 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l257 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CA4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l283 lab=OUTP}
C {lab_pin.sym} 1200 2430 0 0 {name=l284 lab=A4}
T {bit 4: 16 units of 2.5 x 2.5 um} 1240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CN4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l285 lab=OUTN}
C {lab_pin.sym} 1600 2430 0 0 {name=l286 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MS4 l=0.13u w=102.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=17.41p as=19.58p pd=56.64u ps=63.72u}
C {lab_pin.sym} 2020 2370 0 0 {name=l287 lab=A4}
C {lab_pin.sym} 1980 2400 0 0 {name=l288 lab=BS4}
C {lab_pin.sym} 2020 2430 0 0 {name=l289 lab=N4}
C {lab_pin.sym} 2020 2400 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MGA4 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.7p pd=6.72u ps=8.4u}
C {lab_pin.sym} 2420 2370 0 0 {name=l291 lab=A4}
C {lab_pin.sym} 2380 2400 0 0 {name=l292 lab=G4}
C {lab_pin.sym} 2420 2430 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 2420 2400 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MGN4 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.7p pd=6.72u ps=8.4u}
C {lab_pin.sym} 2820 2370 0 0 {name=l295 lab=N4}
C {lab_pin.sym} 2780 2400 0 0 {name=l296 lab=G4}
C {lab_pin.sym} 2820 2430 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 2820 2400 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2400 0 0 {name=MRA4 l=0.13u w=5.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.952p as=1.071p pd=8.24u ps=9.27u}
C {lab_pin.sym} 3220 2370 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 3180 2400 0 0 {name=l300 lab=R4}
C {lab_pin.sym} 3220 2430 0 0 {name=l301 lab=A4}
C {lab_pin.sym} 3220 2400 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2400 0 0 {name=MRN4 l=0.13u w=5.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.952p as=1.071p pd=8.24u ps=9.27u}
C {lab_pin.sym} 3620 2370 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 3580 2400 0 0 {name=l304 lab=R4}
C {lab_pin.sym} 3620 2430 0 0 {name=l305 lab=N4}
C {lab_pin.sym} 3620 2400 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2400 0 0 {name=MKA4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.53p pd=9.44u ps=10.62u}
C {lab_pin.sym} 4020 2370 0 0 {name=l307 lab=A4}
C {lab_pin.sym} 3980 2400 0 0 {name=l308 lab=K4}
C {lab_pin.sym} 4020 2430 0 0 {name=l309 lab=VBK}
C {lab_pin.sym} 4020 2400 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2400 0 0 {name=MKN4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.53p pd=9.44u ps=10.62u}
C {lab_pin.sym} 4420 2370 0 0 {name=l311 lab=N4}
C {lab_pin.sym} 4380 2400 0 0 {name=l312 lab=K4}
C {lab_pin.sym} 4420 2430 0 0 {name=l313 lab=VBK}
C {lab_pin.sym} 4420 2400 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RA4 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l315 lab=A4}
C {lab_pin.sym} 0 2730 0 0 {name=l316 lab=H4}
C {sg13g2_pr/rppd.sym} 400 2700 0 0 {name=RN4 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2670 0 0 {name=l317 lab=N4}
C {lab_pin.sym} 400 2730 0 0 {name=l318 lab=H4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 2670 0 0 {name=l319 lab=H4}
C {lab_pin.sym} 780 2700 0 0 {name=l320 lab=BN4}
C {lab_pin.sym} 820 2730 0 0 {name=l321 lab=VBK}
C {lab_pin.sym} 820 2700 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MHG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 2670 0 0 {name=l323 lab=H4}
C {lab_pin.sym} 1180 2700 0 0 {name=l324 lab=G4}
C {lab_pin.sym} 1220 2730 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 3000 0 0 {name=CA5 model=cap_cmim w=10e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l352 lab=OUTP}
C {lab_pin.sym} 1200 3030 0 0 {name=l353 lab=A5}
T {bit 5: 32 units of 2.5 x 2.5 um} 1240 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3000 0 0 {name=CN5 model=cap_cmim w=10e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 0 {name=l354 lab=OUTN}
C {lab_pin.sym} 1600 3030 0 0 {name=l355 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MS5 l=0.13u w=204.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=34.82p as=36.99p pd=113.3u ps=120.4u}
C {lab_pin.sym} 2020 2970 0 0 {name=l356 lab=A5}
C {lab_pin.sym} 1980 3000 0 0 {name=l357 lab=BS5}
C {lab_pin.sym} 2020 3030 0 0 {name=l358 lab=N5}
C {lab_pin.sym} 2020 3000 0 0 {name=l359 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=MGA5 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=3.06p pd=13.44u ps=15.12u}
C {lab_pin.sym} 2420 2970 0 0 {name=l360 lab=A5}
C {lab_pin.sym} 2380 3000 0 0 {name=l361 lab=G5}
C {lab_pin.sym} 2420 3030 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 2420 3000 0 0 {name=l363 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3000 0 0 {name=MGN5 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=3.06p pd=13.44u ps=15.12u}
C {lab_pin.sym} 2820 2970 0 0 {name=l364 lab=N5}
C {lab_pin.sym} 2780 3000 0 0 {name=l365 lab=G5}
C {lab_pin.sym} 2820 3030 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 2820 3000 0 0 {name=l367 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3000 0 0 {name=MRA5 l=0.13u w=11.2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.904p as=2.023p pd=16.48u ps=17.51u}
C {lab_pin.sym} 3220 2970 0 0 {name=l368 lab=VDD}
C {lab_pin.sym} 3180 3000 0 0 {name=l369 lab=R5}
C {lab_pin.sym} 3220 3030 0 0 {name=l370 lab=A5}
C {lab_pin.sym} 3220 3000 0 0 {name=l371 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3000 0 0 {name=MRN5 l=0.13u w=11.2u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.904p as=2.023p pd=16.48u ps=17.51u}
C {lab_pin.sym} 3620 2970 0 0 {name=l372 lab=VDD}
C {lab_pin.sym} 3580 3000 0 0 {name=l373 lab=R5}
C {lab_pin.sym} 3620 3030 0 0 {name=l374 lab=N5}
C {lab_pin.sym} 3620 3000 0 0 {name=l375 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 3000 0 0 {name=MKA5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.89p pd=18.88u ps=20.06u}
C {lab_pin.sym} 4020 2970 0 0 {name=l376 lab=A5}
C {lab_pin.sym} 3980 3000 0 0 {name=l377 lab=K5}
C {lab_pin.sym} 4020 3030 0 0 {name=l378 lab=VBK}
C {lab_pin.sym} 4020 3000 0 0 {name=l379 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 3000 0 0 {name=MKN5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.89p pd=18.88u ps=20.06u}
C {lab_pin.sym} 4420 2970 0 0 {name=l380 lab=N5}
C {lab_pin.sym} 4380 3000 0 0 {name=l381 lab=K5}
C {lab_pin.sym} 4420 3030 0 0 {name=l382 lab=VBK}
C {lab_pin.sym} 4420 3000 0 0 {name=l383 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RA5 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l384 lab=A5}
C {lab_pin.sym} 0 3330 0 0 {name=l385 lab=H5}
C {sg13g2_pr/rppd.sym} 400 3300 0 0 {name=RN5 w=0.5e-6 l=53.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3270 0 0 {name=l386 lab=N5}
C {lab_pin.sym} 400 3330 0 0 {name=l387 lab=H5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 3270 0 0 {name=l388 lab=H5}
C {lab_pin.sym} 780 3300 0 0 {name=l389 lab=BN5}
C {lab_pin.sym} 820 3330 0 0 {name=l390 lab=VBK}
C {lab_pin.sym} 820 3300 0 0 {name=l391 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=MHG5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 3270 0 0 {name=l392 lab=H5}
C {lab_pin.sym} 1180 3300 0 0 {name=l393 lab=G5}
C {lab_pin.sym} 1220 3330 0 0 {name=l394 lab=VSS}
C {lab_pin.sym} 1220 3300 0 0 {name=l395 lab=VSS}
C {capa.sym} 1200 3600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1200 3570 0 0 {name=l421 lab=OUTP}
C {lab_pin.sym} 1200 3630 0 0 {name=l422 lab=VSS}
C {capa.sym} 1600 3600 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1600 3570 0 0 {name=l423 lab=OUTN}
C {lab_pin.sym} 1600 3630 0 0 {name=l424 lab=VSS}
C {capa.sym} 2000 3600 0 0 {name=Cw3 value=30f m=1}
C {lab_pin.sym} 2000 3570 0 0 {name=l425 lab=VBK}
C {lab_pin.sym} 2000 3630 0 0 {name=l426 lab=VSS}
