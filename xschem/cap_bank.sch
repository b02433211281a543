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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A0}
T {bit 0: 1 units of 9.5 fF} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M1 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.176p as=2.176p pd=13.48u ps=13.48u}
C {lab_pin.sym} 220 270 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=BS0}
C {lab_pin.sym} 220 330 0 0 {name=l7 lab=N0}
C {lab_pin.sym} 220 300 0 0 {name=l8 lab=VSS}
T {switch} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=BN0}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=A0}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=VSS}
T {recharges A when the bit clears} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 520 570 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l14 lab=BN0}
C {lab_pin.sym} 520 630 0 0 {name=l15 lab=N0}
C {lab_pin.sym} 520 600 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 220 720 0 0 {name=l17 lab=A0}
C {lab_pin.sym} 180 750 0 0 {name=l18 lab=BS0}
C {lab_pin.sym} 220 780 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 750 0 0 {name=l20 lab=VSS}
T {grounds A while the bit is set} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 750 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 720 720 0 0 {name=l21 lab=N0}
C {lab_pin.sym} 680 750 0 0 {name=l22 lab=BS0}
C {lab_pin.sym} 720 780 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 750 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R1 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l25 lab=A0}
C {lab_pin.sym} 0 930 0 0 {name=l26 lab=BN0}
T {10k: off node to VDD, on node to 0} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R2 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l27 lab=N0}
C {lab_pin.sym} 500 930 0 0 {name=l28 lab=BN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1200 0 0 {name=l29 lab=B0}
C {lab_pin.sym} 40 1200 0 0 {name=l30 lab=BN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 1200 0 0 {name=l31 lab=BN0}
C {lab_pin.sym} 340 1200 0 0 {name=l32 lab=BS0}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C3 model=cap_cmim w=2.5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 1100 30 0 0 {name=l34 lab=A1}
T {bit 1: 2 units of 9.5 fF} 1140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=2.5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 1600 30 0 0 {name=l36 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M6 l=0.13u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.432p as=4.352p pd=13.56u ps=26.96u}
C {lab_pin.sym} 1320 270 0 0 {name=l37 lab=A1}
C {lab_pin.sym} 1280 300 0 0 {name=l38 lab=BS1}
C {lab_pin.sym} 1320 330 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 1320 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1120 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 600 0 0 {name=l42 lab=BN1}
C {lab_pin.sym} 1120 630 0 0 {name=l43 lab=A1}
C {lab_pin.sym} 1120 600 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=BN1}
C {lab_pin.sym} 1620 630 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 1620 600 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 750 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1320 720 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 1280 750 0 0 {name=l50 lab=BS1}
C {lab_pin.sym} 1320 780 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 750 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 720 0 0 {name=l53 lab=N1}
C {lab_pin.sym} 1780 750 0 0 {name=l54 lab=BS1}
C {lab_pin.sym} 1820 780 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 750 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 900 0 0 {name=R3 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 870 0 0 {name=l57 lab=A1}
C {lab_pin.sym} 1100 930 0 0 {name=l58 lab=BN1}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R4 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l59 lab=N1}
C {lab_pin.sym} 1600 930 0 0 {name=l60 lab=BN1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 1200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 1200 0 0 {name=l61 lab=B1}
C {lab_pin.sym} 1140 1200 0 0 {name=l62 lab=BN1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1200 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1200 0 0 {name=l63 lab=BN1}
C {lab_pin.sym} 1440 1200 0 0 {name=l64 lab=BS1}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 2200 30 0 0 {name=l66 lab=A2}
T {bit 2: 4 units of 9.5 fF} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 2700 30 0 0 {name=l68 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M11 l=0.13u w=25.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=4.864p as=6.784p pd=27.12u ps=40.52u}
C {lab_pin.sym} 2420 270 0 0 {name=l69 lab=A2}
C {lab_pin.sym} 2380 300 0 0 {name=l70 lab=BS2}
C {lab_pin.sym} 2420 330 0 0 {name=l71 lab=N2}
C {lab_pin.sym} 2420 300 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2180 600 0 0 {name=l74 lab=BN2}
C {lab_pin.sym} 2220 630 0 0 {name=l75 lab=A2}
C {lab_pin.sym} 2220 600 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2720 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2680 600 0 0 {name=l78 lab=BN2}
C {lab_pin.sym} 2720 630 0 0 {name=l79 lab=N2}
C {lab_pin.sym} 2720 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2420 720 0 0 {name=l81 lab=A2}
C {lab_pin.sym} 2380 750 0 0 {name=l82 lab=BS2}
C {lab_pin.sym} 2420 780 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 750 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 750 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2920 720 0 0 {name=l85 lab=N2}
C {lab_pin.sym} 2880 750 0 0 {name=l86 lab=BS2}
C {lab_pin.sym} 2920 780 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2920 750 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 900 0 0 {name=R5 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l89 lab=A2}
C {lab_pin.sym} 2200 930 0 0 {name=l90 lab=BN2}
C {sg13g2_pr/rppd.sym} 2700 900 0 0 {name=R6 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 870 0 0 {name=l91 lab=N2}
C {lab_pin.sym} 2700 930 0 0 {name=l92 lab=BN2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 1200 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2160 1200 0 0 {name=l93 lab=B2}
C {lab_pin.sym} 2240 1200 0 0 {name=l94 lab=BN2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2500 1200 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2460 1200 0 0 {name=l95 lab=BN2}
C {lab_pin.sym} 2540 1200 0 0 {name=l96 lab=BS2}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=C7 model=cap_cmim w=5e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 3300 30 0 0 {name=l98 lab=A3}
T {bit 3: 8 units of 9.5 fF} 3340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=C8 model=cap_cmim w=5e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 3800 30 0 0 {name=l100 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M16 l=0.13u w=51.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.728p as=11.65p pd=54.24u ps=67.64u}
C {lab_pin.sym} 3520 270 0 0 {name=l101 lab=A3}
C {lab_pin.sym} 3480 300 0 0 {name=l102 lab=BS3}
C {lab_pin.sym} 3520 330 0 0 {name=l103 lab=N3}
C {lab_pin.sym} 3520 300 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 3320 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3280 600 0 0 {name=l106 lab=BN3}
C {lab_pin.sym} 3320 630 0 0 {name=l107 lab=A3}
C {lab_pin.sym} 3320 600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 3820 570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 3780 600 0 0 {name=l110 lab=BN3}
C {lab_pin.sym} 3820 630 0 0 {name=l111 lab=N3}
C {lab_pin.sym} 3820 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 750 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 3520 720 0 0 {name=l113 lab=A3}
C {lab_pin.sym} 3480 750 0 0 {name=l114 lab=BS3}
C {lab_pin.sym} 3520 780 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3520 750 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 750 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 4020 720 0 0 {name=l117 lab=N3}
C {lab_pin.sym} 3980 750 0 0 {name=l118 lab=BS3}
C {lab_pin.sym} 4020 780 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 4020 750 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/rppd.sym} 3300 900 0 0 {name=R7 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 870 0 0 {name=l121 lab=A3}
C {lab_pin.sym} 3300 930 0 0 {name=l122 lab=BN3}
C {sg13g2_pr/rppd.sym} 3800 900 0 0 {name=R8 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 870 0 0 {name=l123 lab=N3}
C {lab_pin.sym} 3800 930 0 0 {name=l124 lab=BN3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3300 1200 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3260 1200 0 0 {name=l125 lab=B3}
C {lab_pin.sym} 3340 1200 0 0 {name=l126 lab=BN3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3600 1200 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 1200 0 0 {name=l127 lab=BN3}
C {lab_pin.sym} 3640 1200 0 0 {name=l128 lab=BS3}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=C9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 4400 30 0 0 {name=l130 lab=A4}
T {bit 4: 16 units of 9.5 fF} 4440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 0 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 4900 30 0 0 {name=l132 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 300 0 0 {name=M21 l=0.13u w=102.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=19.46p as=21.38p pd=108.5u ps=121.9u}
C {lab_pin.sym} 4620 270 0 0 {name=l133 lab=A4}
C {lab_pin.sym} 4580 300 0 0 {name=l134 lab=BS4}
C {lab_pin.sym} 4620 330 0 0 {name=l135 lab=N4}
C {lab_pin.sym} 4620 300 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=M22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 4420 570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 4380 600 0 0 {name=l138 lab=BN4}
C {lab_pin.sym} 4420 630 0 0 {name=l139 lab=A4}
C {lab_pin.sym} 4420 600 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 600 0 0 {name=M23 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 4920 570 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 4880 600 0 0 {name=l142 lab=BN4}
C {lab_pin.sym} 4920 630 0 0 {name=l143 lab=N4}
C {lab_pin.sym} 4920 600 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 750 0 0 {name=M24 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 4620 720 0 0 {name=l145 lab=A4}
C {lab_pin.sym} 4580 750 0 0 {name=l146 lab=BS4}
C {lab_pin.sym} 4620 780 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 4620 750 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 750 0 0 {name=M25 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 5120 720 0 0 {name=l149 lab=N4}
C {lab_pin.sym} 5080 750 0 0 {name=l150 lab=BS4}
C {lab_pin.sym} 5120 780 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 5120 750 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/rppd.sym} 4400 900 0 0 {name=R9 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 870 0 0 {name=l153 lab=A4}
C {lab_pin.sym} 4400 930 0 0 {name=l154 lab=BN4}
C {sg13g2_pr/rppd.sym} 4900 900 0 0 {name=R10 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 870 0 0 {name=l155 lab=N4}
C {lab_pin.sym} 4900 930 0 0 {name=l156 lab=BN4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 4400 1200 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4360 1200 0 0 {name=l157 lab=B4}
C {lab_pin.sym} 4440 1200 0 0 {name=l158 lab=BN4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 4700 1200 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4660 1200 0 0 {name=l159 lab=BN4}
C {lab_pin.sym} 4740 1200 0 0 {name=l160 lab=BS4}
C {sg13g2_pr/cap_cmim.sym} 5500 0 0 0 {name=C11 model=cap_cmim w=10e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 0 {name=l161 lab=OUTP}
C {lab_pin.sym} 5500 30 0 0 {name=l162 lab=A5}
T {bit 5: 32 units of 9.5 fF} 5540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 0 0 0 {name=C12 model=cap_cmim w=10e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 0 {name=l163 lab=OUTN}
C {lab_pin.sym} 6000 30 0 0 {name=l164 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 300 0 0 {name=M26 l=0.13u w=204.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=38.91p as=40.83p pd=217u ps=230.4u}
C {lab_pin.sym} 5720 270 0 0 {name=l165 lab=A5}
C {lab_pin.sym} 5680 300 0 0 {name=l166 lab=BS5}
C {lab_pin.sym} 5720 330 0 0 {name=l167 lab=N5}
C {lab_pin.sym} 5720 300 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 600 0 0 {name=M27 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=6.08p as=7.28p pd=35.04u ps=43.64u}
C {lab_pin.sym} 5520 570 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 5480 600 0 0 {name=l170 lab=BN5}
C {lab_pin.sym} 5520 630 0 0 {name=l171 lab=A5}
C {lab_pin.sym} 5520 600 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 600 0 0 {name=M28 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=6.08p as=7.28p pd=35.04u ps=43.64u}
C {lab_pin.sym} 6020 570 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 5980 600 0 0 {name=l174 lab=BN5}
C {lab_pin.sym} 6020 630 0 0 {name=l175 lab=N5}
C {lab_pin.sym} 6020 600 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 750 0 0 {name=M29 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 5720 720 0 0 {name=l177 lab=A5}
C {lab_pin.sym} 5680 750 0 0 {name=l178 lab=BS5}
C {lab_pin.sym} 5720 780 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 5720 750 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 750 0 0 {name=M30 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 6220 720 0 0 {name=l181 lab=N5}
C {lab_pin.sym} 6180 750 0 0 {name=l182 lab=BS5}
C {lab_pin.sym} 6220 780 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 6220 750 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/rppd.sym} 5500 900 0 0 {name=R11 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 870 0 0 {name=l185 lab=A5}
C {lab_pin.sym} 5500 930 0 0 {name=l186 lab=BN5}
C {sg13g2_pr/rppd.sym} 6000 900 0 0 {name=R12 w=0.5e-6 l=19.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 870 0 0 {name=l187 lab=N5}
C {lab_pin.sym} 6000 930 0 0 {name=l188 lab=BN5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 5500 1200 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5460 1200 0 0 {name=l189 lab=B5}
C {lab_pin.sym} 5540 1200 0 0 {name=l190 lab=BN5}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 5800 1200 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5760 1200 0 0 {name=l191 lab=BN5}
C {lab_pin.sym} 5840 1200 0 0 {name=l192 lab=BS5}
C {capa.sym} 0 1500 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l193 lab=OUTP}
C {lab_pin.sym} 0 1530 0 0 {name=l194 lab=VSS}
T {OUTP along the bank, 100 um} 40 1490 0 0 0.2 0.2 {}
C {capa.sym} 200 1500 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l195 lab=OUTN}
C {lab_pin.sym} 200 1530 0 0 {name=l196 lab=VSS}
T {OUTN along the bank, 100 um} 240 1490 0 0 0.2 0.2 {}
