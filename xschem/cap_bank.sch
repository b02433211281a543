v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {capacitor bank} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=B0}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=B1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=B3}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=B4}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=B5}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 300 0 0 {name=XI0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 300 0 0 {name=l51 lab=B0}
C {lab_pin.sym} 1640 300 0 0 {name=l52 lab=BN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=XG0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 300 0 0 {name=l53 lab=BN0}
C {lab_pin.sym} 2040 300 0 0 {name=l54 lab=G0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 300 0 0 {name=XD0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 300 0 0 {name=l55 lab=B0}
C {lab_pin.sym} 2440 300 0 0 {name=l56 lab=BD0}
T {delays the precharge end and the switch opening} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2800 300 0 0 {name=XE0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 300 0 0 {name=l57 lab=BD0}
C {lab_pin.sym} 2840 300 0 0 {name=l58 lab=BE0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3200 300 0 0 {name=XF0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 300 0 0 {name=l59 lab=BE0}
C {lab_pin.sym} 3240 300 0 0 {name=l60 lab=BF0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3600 300 0 0 {name=XH0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 300 0 0 {name=l61 lab=BF0}
C {lab_pin.sym} 3640 300 0 0 {name=l62 lab=BG0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 4000 300 0 0 {name=XJ0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 300 0 0 {name=l63 lab=BG0}
C {lab_pin.sym} 4040 300 0 0 {name=l64 lab=BJ0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 300 0 0 {name=XK0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4340 280 0 0 {name=l65 lab=BN0}
C {lab_pin.sym} 4340 320 0 0 {name=l66 lab=BJ0}
C {lab_pin.sym} 4460 300 0 0 {name=l67 lab=K0}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 600 0 0 {name=XO0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l68 lab=B0}
C {lab_pin.sym} -60 620 0 0 {name=l69 lab=BF0}
C {lab_pin.sym} 60 600 0 0 {name=l70 lab=BO0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 600 0 0 {name=XS0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 600 0 0 {name=l71 lab=BO0}
C {lab_pin.sym} 440 600 0 0 {name=l72 lab=BS0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 600 0 0 {name=XR0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 580 0 0 {name=l73 lab=BN0}
C {lab_pin.sym} 740 620 0 0 {name=l74 lab=BE0}
C {lab_pin.sym} 860 600 0 0 {name=l75 lab=R0}
T {precharge pulse, ends before the switch opens} 840 590 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 900 0 0 {name=XI1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 900 0 0 {name=l120 lab=B1}
C {lab_pin.sym} 1640 900 0 0 {name=l121 lab=BN1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 900 0 0 {name=XG1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 900 0 0 {name=l122 lab=BN1}
C {lab_pin.sym} 2040 900 0 0 {name=l123 lab=G1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 900 0 0 {name=XD1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 900 0 0 {name=l124 lab=B1}
C {lab_pin.sym} 2440 900 0 0 {name=l125 lab=BD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2800 900 0 0 {name=XE1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 900 0 0 {name=l126 lab=BD1}
C {lab_pin.sym} 2840 900 0 0 {name=l127 lab=BE1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3200 900 0 0 {name=XF1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 900 0 0 {name=l128 lab=BE1}
C {lab_pin.sym} 3240 900 0 0 {name=l129 lab=BF1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3600 900 0 0 {name=XH1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 900 0 0 {name=l130 lab=BF1}
C {lab_pin.sym} 3640 900 0 0 {name=l131 lab=BG1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 4000 900 0 0 {name=XJ1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 900 0 0 {name=l132 lab=BG1}
C {lab_pin.sym} 4040 900 0 0 {name=l133 lab=BJ1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 900 0 0 {name=XK1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4340 880 0 0 {name=l134 lab=BN1}
C {lab_pin.sym} 4340 920 0 0 {name=l135 lab=BJ1}
C {lab_pin.sym} 4460 900 0 0 {name=l136 lab=K1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1200 0 0 {name=XO1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1180 0 0 {name=l137 lab=B1}
C {lab_pin.sym} -60 1220 0 0 {name=l138 lab=BF1}
C {lab_pin.sym} 60 1200 0 0 {name=l139 lab=BO1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 1200 0 0 {name=XS1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 1200 0 0 {name=l140 lab=BO1}
C {lab_pin.sym} 440 1200 0 0 {name=l141 lab=BS1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1200 0 0 {name=XR1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1180 0 0 {name=l142 lab=BN1}
C {lab_pin.sym} 740 1220 0 0 {name=l143 lab=BE1}
C {lab_pin.sym} 860 1200 0 0 {name=l144 lab=R1}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1500 0 0 {name=XI2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 1500 0 0 {name=l189 lab=B2}
C {lab_pin.sym} 1640 1500 0 0 {name=l190 lab=BN2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2000 1500 0 0 {name=XG2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 1500 0 0 {name=l191 lab=BN2}
C {lab_pin.sym} 2040 1500 0 0 {name=l192 lab=G2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 1500 0 0 {name=XD2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 1500 0 0 {name=l193 lab=B2}
C {lab_pin.sym} 2440 1500 0 0 {name=l194 lab=BD2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2800 1500 0 0 {name=XE2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 1500 0 0 {name=l195 lab=BD2}
C {lab_pin.sym} 2840 1500 0 0 {name=l196 lab=BE2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3200 1500 0 0 {name=XF2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 1500 0 0 {name=l197 lab=BE2}
C {lab_pin.sym} 3240 1500 0 0 {name=l198 lab=BF2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3600 1500 0 0 {name=XH2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 1500 0 0 {name=l199 lab=BF2}
C {lab_pin.sym} 3640 1500 0 0 {name=l200 lab=BG2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 4000 1500 0 0 {name=XJ2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 1500 0 0 {name=l201 lab=BG2}
C {lab_pin.sym} 4040 1500 0 0 {name=l202 lab=BJ2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 1500 0 0 {name=XK2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4340 1480 0 0 {name=l203 lab=BN2}
C {lab_pin.sym} 4340 1520 0 0 {name=l204 lab=BJ2}
C {lab_pin.sym} 4460 1500 0 0 {name=l205 lab=K2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1800 0 0 {name=XO2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1780 0 0 {name=l206 lab=B2}
C {lab_pin.sym} -60 1820 0 0 {name=l207 lab=BF2}
C {lab_pin.sym} 60 1800 0 0 {name=l208 lab=BO2}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 1800 0 0 {name=XS2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 1800 0 0 {name=l209 lab=BO2}
C {lab_pin.sym} 440 1800 0 0 {name=l210 lab=BS2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1800 0 0 {name=XR2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1780 0 0 {name=l211 lab=BN2}
C {lab_pin.sym} 740 1820 0 0 {name=l212 lab=BE2}
C {lab_pin.sym} 860 1800 0 0 {name=l213 lab=R2}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2100 0 0 {name=XI3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 2100 0 0 {name=l258 lab=B3}
C {lab_pin.sym} 1640 2100 0 0 {name=l259 lab=BN3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2000 2100 0 0 {name=XG3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 2100 0 0 {name=l260 lab=BN3}
C {lab_pin.sym} 2040 2100 0 0 {name=l261 lab=G3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2400 2100 0 0 {name=XD3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 2100 0 0 {name=l262 lab=B3}
C {lab_pin.sym} 2440 2100 0 0 {name=l263 lab=BD3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2800 2100 0 0 {name=XE3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 2100 0 0 {name=l264 lab=BD3}
C {lab_pin.sym} 2840 2100 0 0 {name=l265 lab=BE3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3200 2100 0 0 {name=XF3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 2100 0 0 {name=l266 lab=BE3}
C {lab_pin.sym} 3240 2100 0 0 {name=l267 lab=BF3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3600 2100 0 0 {name=XH3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 2100 0 0 {name=l268 lab=BF3}
C {lab_pin.sym} 3640 2100 0 0 {name=l269 lab=BG3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 4000 2100 0 0 {name=XJ3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 2100 0 0 {name=l270 lab=BG3}
C {lab_pin.sym} 4040 2100 0 0 {name=l271 lab=BJ3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 2100 0 0 {name=XK3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4340 2080 0 0 {name=l272 lab=BN3}
C {lab_pin.sym} 4340 2120 0 0 {name=l273 lab=BJ3}
C {lab_pin.sym} 4460 2100 0 0 {name=l274 lab=K3}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 2400 0 0 {name=XO3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2380 0 0 {name=l275 lab=B3}
C {lab_pin.sym} -60 2420 0 0 {name=l276 lab=BF3}
C {lab_pin.sym} 60 2400 0 0 {name=l277 lab=BO3}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 2400 0 0 {name=XS3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 2400 0 0 {name=l278 lab=BO3}
C {lab_pin.sym} 440 2400 0 0 {name=l279 lab=BS3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 2400 0 0 {name=XR3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 2380 0 0 {name=l280 lab=BN3}
C {lab_pin.sym} 740 2420 0 0 {name=l281 lab=BE3}
C {lab_pin.sym} 860 2400 0 0 {name=l282 lab=R3}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2700 0 0 {name=XI4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 2700 0 0 {name=l327 lab=B4}
C {lab_pin.sym} 1640 2700 0 0 {name=l328 lab=BN4}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2000 2700 0 0 {name=XG4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 2700 0 0 {name=l329 lab=BN4}
C {lab_pin.sym} 2040 2700 0 0 {name=l330 lab=G4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2400 2700 0 0 {name=XD4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 2700 0 0 {name=l331 lab=B4}
C {lab_pin.sym} 2440 2700 0 0 {name=l332 lab=BD4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2800 2700 0 0 {name=XE4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 2700 0 0 {name=l333 lab=BD4}
C {lab_pin.sym} 2840 2700 0 0 {name=l334 lab=BE4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3200 2700 0 0 {name=XF4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 2700 0 0 {name=l335 lab=BE4}
C {lab_pin.sym} 3240 2700 0 0 {name=l336 lab=BF4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3600 2700 0 0 {name=XH4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 2700 0 0 {name=l337 lab=BF4}
C {lab_pin.sym} 3640 2700 0 0 {name=l338 lab=BG4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 4000 2700 0 0 {name=XJ4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 2700 0 0 {name=l339 lab=BG4}
C {lab_pin.sym} 4040 2700 0 0 {name=l340 lab=BJ4}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 4400 2700 0 0 {name=XK4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4340 2680 0 0 {name=l341 lab=BN4}
C {lab_pin.sym} 4340 2720 0 0 {name=l342 lab=BJ4}
C {lab_pin.sym} 4460 2700 0 0 {name=l343 lab=K4}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 3000 0 0 {name=XO4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2980 0 0 {name=l344 lab=B4}
C {lab_pin.sym} -60 3020 0 0 {name=l345 lab=BF4}
C {lab_pin.sym} 60 3000 0 0 {name=l346 lab=BO4}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 400 3000 0 0 {name=XS4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 3000 0 0 {name=l347 lab=BO4}
C {lab_pin.sym} 440 3000 0 0 {name=l348 lab=BS4}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 800 3000 0 0 {name=XR4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 2980 0 0 {name=l349 lab=BN4}
C {lab_pin.sym} 740 3020 0 0 {name=l350 lab=BE4}
C {lab_pin.sym} 860 3000 0 0 {name=l351 lab=R4}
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
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3300 0 0 {name=XI5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 3300 0 0 {name=l396 lab=B5}
C {lab_pin.sym} 1640 3300 0 0 {name=l397 lab=BN5}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2000 3300 0 0 {name=XG5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 3300 0 0 {name=l398 lab=BN5}
C {lab_pin.sym} 2040 3300 0 0 {name=l399 lab=G5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2400 3300 0 0 {name=XD5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 3300 0 0 {name=l400 lab=B5}
C {lab_pin.sym} 2440 3300 0 0 {name=l401 lab=BD5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2800 3300 0 0 {name=XE5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 3300 0 0 {name=l402 lab=BD5}
C {lab_pin.sym} 2840 3300 0 0 {name=l403 lab=BE5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3200 3300 0 0 {name=XF5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 3300 0 0 {name=l404 lab=BE5}
C {lab_pin.sym} 3240 3300 0 0 {name=l405 lab=BF5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3600 3300 0 0 {name=XH5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 3300 0 0 {name=l406 lab=BF5}
C {lab_pin.sym} 3640 3300 0 0 {name=l407 lab=BG5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 4000 3300 0 0 {name=XJ5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 3300 0 0 {name=l408 lab=BG5}
C {lab_pin.sym} 4040 3300 0 0 {name=l409 lab=BJ5}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 4400 3300 0 0 {name=XK5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4340 3280 0 0 {name=l410 lab=BN5}
C {lab_pin.sym} 4340 3320 0 0 {name=l411 lab=BJ5}
C {lab_pin.sym} 4460 3300 0 0 {name=l412 lab=K5}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 3600 0 0 {name=XO5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 3580 0 0 {name=l413 lab=B5}
C {lab_pin.sym} -60 3620 0 0 {name=l414 lab=BF5}
C {lab_pin.sym} 60 3600 0 0 {name=l415 lab=BO5}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 400 3600 0 0 {name=XS5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 3600 0 0 {name=l416 lab=BO5}
C {lab_pin.sym} 440 3600 0 0 {name=l417 lab=BS5}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 800 3600 0 0 {name=XR5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 3580 0 0 {name=l418 lab=BN5}
C {lab_pin.sym} 740 3620 0 0 {name=l419 lab=BE5}
C {lab_pin.sym} 860 3600 0 0 {name=l420 lab=R5}
C {capa.sym} 1200 3600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1200 3570 0 0 {name=l421 lab=OUTP}
C {lab_pin.sym} 1200 3630 0 0 {name=l422 lab=VSS}
C {capa.sym} 1600 3600 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1600 3570 0 0 {name=l423 lab=OUTN}
C {lab_pin.sym} 1600 3630 0 0 {name=l424 lab=VSS}
C {capa.sym} 2000 3600 0 0 {name=Cw3 value=30f m=1}
C {lab_pin.sym} 2000 3570 0 0 {name=l425 lab=VBK}
C {lab_pin.sym} 2000 3630 0 0 {name=l426 lab=VSS}
