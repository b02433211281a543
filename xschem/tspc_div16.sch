v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-16} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=RSTB}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=RSTB}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=RST}
T {reset is asynchronous, all stages low} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP11 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.608p as=1.088p pd=3.96u ps=7.76u}
C {lab_pin.sym} 820 30 0 1 {name=l3 lab=X1}
C {lab_pin.sym} 780 0 0 0 {name=l4 lab=Q1}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l6 lab=VDD}
T {stage 1 sees the 4 GHz clock} 860 40 0 0 0.2 0.2 {}
T {stage 1 counts to 5.2 GHz at ss_hot from a rail-to-rail clock and is no wider, since its clock pin loads the feedback converter} 860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP12 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.608p as=1.088p pd=3.96u ps=7.76u}
C {lab_pin.sym} 1220 30 0 1 {name=l7 lab=A1}
C {lab_pin.sym} 1180 0 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=X1}
C {lab_pin.sym} 1220 0 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.408p as=0.408p pd=3.08u ps=3.08u}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=A1}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=Q1}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP13 l=0.13u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.216p as=1.696p pd=7.92u ps=11.72u}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=B1}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=CK}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 420 280 0 1 {name=l19 lab=B1}
C {lab_pin.sym} 380 250 0 0 {name=l20 lab=RSTB}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 250 0 1 {name=l22 lab=VDD}
T {holds B high in reset} 460 290 0 0 0.2 0.2 {}
T {precharges B1 inside the clock's low half at 8.75 GHz, ss_hot} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN12 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.224p as=1.224p pd=7.88u ps=7.88u}
C {lab_pin.sym} 820 220 0 1 {name=l23 lab=B1}
C {lab_pin.sym} 780 250 0 0 {name=l24 lab=A1}
C {lab_pin.sym} 820 280 0 1 {name=l25 lab=Y1}
C {lab_pin.sym} 820 250 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN13 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.224p as=1.224p pd=7.88u ps=7.88u}
C {lab_pin.sym} 1220 220 0 1 {name=l27 lab=Y1}
C {lab_pin.sym} 1180 250 0 0 {name=l28 lab=CK}
C {lab_pin.sym} 1220 280 0 1 {name=l29 lab=Z1}
C {lab_pin.sym} 1220 250 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MN17 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.224p as=1.224p pd=7.88u ps=7.88u}
C {lab_pin.sym} 1620 220 0 1 {name=l31 lab=Z1}
C {lab_pin.sym} 1580 250 0 0 {name=l32 lab=RSTB}
C {lab_pin.sym} 1620 280 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=l34 lab=VSS}
T {opens in reset} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP14 l=0.13u w=7.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.728p as=1.728p pd=11.04u ps=11.04u}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=Q1}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=B1}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN14 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.816p as=0.816p pd=5.48u ps=5.48u}
C {lab_pin.sym} 420 470 0 1 {name=l39 lab=Q1}
C {lab_pin.sym} 380 500 0 0 {name=l40 lab=CK}
C {lab_pin.sym} 420 530 0 1 {name=l41 lab=W1}
C {lab_pin.sym} 420 500 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN15 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.816p as=0.816p pd=5.48u ps=5.48u}
C {lab_pin.sym} 820 470 0 1 {name=l43 lab=W1}
C {lab_pin.sym} 780 500 0 0 {name=l44 lab=B1}
C {lab_pin.sym} 820 530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 470 0 1 {name=l47 lab=Q1}
C {lab_pin.sym} 1180 500 0 0 {name=l48 lab=RST}
C {lab_pin.sym} 1220 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l50 lab=VSS}
T {holds the stage output low in reset} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 530 0 1 {name=l51 lab=X2}
C {lab_pin.sym} 1580 500 0 0 {name=l52 lab=Q2}
C {lab_pin.sym} 1620 470 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 780 0 1 {name=l55 lab=A2}
C {lab_pin.sym} -20 750 0 0 {name=l56 lab=Q1}
C {lab_pin.sym} 20 720 0 1 {name=l57 lab=X2}
C {lab_pin.sym} 20 750 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 720 0 1 {name=l59 lab=A2}
C {lab_pin.sym} 380 750 0 0 {name=l60 lab=Q2}
C {lab_pin.sym} 420 780 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MP23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 780 0 1 {name=l63 lab=B2}
C {lab_pin.sym} 780 750 0 0 {name=l64 lab=Q1}
C {lab_pin.sym} 820 720 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MP26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 780 0 1 {name=l67 lab=B2}
C {lab_pin.sym} 1180 750 0 0 {name=l68 lab=RSTB}
C {lab_pin.sym} 1220 720 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MN22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1620 720 0 1 {name=l71 lab=B2}
C {lab_pin.sym} 1580 750 0 0 {name=l72 lab=A2}
C {lab_pin.sym} 1620 780 0 1 {name=l73 lab=Y2}
C {lab_pin.sym} 1620 750 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 20 970 0 1 {name=l75 lab=Y2}
C {lab_pin.sym} -20 1000 0 0 {name=l76 lab=Q1}
C {lab_pin.sym} 20 1030 0 1 {name=l77 lab=Z2}
C {lab_pin.sym} 20 1000 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 420 970 0 1 {name=l79 lab=Z2}
C {lab_pin.sym} 380 1000 0 0 {name=l80 lab=RSTB}
C {lab_pin.sym} 420 1030 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MP24 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 820 1030 0 1 {name=l83 lab=Q2}
C {lab_pin.sym} 780 1000 0 0 {name=l84 lab=B2}
C {lab_pin.sym} 820 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 820 1000 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 970 0 1 {name=l87 lab=Q2}
C {lab_pin.sym} 1180 1000 0 0 {name=l88 lab=Q1}
C {lab_pin.sym} 1220 1030 0 1 {name=l89 lab=W2}
C {lab_pin.sym} 1220 1000 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 970 0 1 {name=l91 lab=W2}
C {lab_pin.sym} 1580 1000 0 0 {name=l92 lab=B2}
C {lab_pin.sym} 1620 1030 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 1220 0 1 {name=l95 lab=Q2}
C {lab_pin.sym} -20 1250 0 0 {name=l96 lab=RST}
C {lab_pin.sym} 20 1280 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=MP31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 1280 0 1 {name=l99 lab=X3}
C {lab_pin.sym} 380 1250 0 0 {name=l100 lab=Q3}
C {lab_pin.sym} 420 1220 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 420 1250 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=MP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 1280 0 1 {name=l103 lab=A3}
C {lab_pin.sym} 780 1250 0 0 {name=l104 lab=Q2}
C {lab_pin.sym} 820 1220 0 1 {name=l105 lab=X3}
C {lab_pin.sym} 820 1250 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 1220 0 1 {name=l107 lab=A3}
C {lab_pin.sym} 1180 1250 0 0 {name=l108 lab=Q3}
C {lab_pin.sym} 1220 1280 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=MP33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 1280 0 1 {name=l111 lab=B3}
C {lab_pin.sym} 1580 1250 0 0 {name=l112 lab=Q2}
C {lab_pin.sym} 1620 1220 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1620 1250 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=B3}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=RSTB}
C {lab_pin.sym} 20 1470 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 420 1470 0 1 {name=l119 lab=B3}
C {lab_pin.sym} 380 1500 0 0 {name=l120 lab=A3}
C {lab_pin.sym} 420 1530 0 1 {name=l121 lab=Y3}
C {lab_pin.sym} 420 1500 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 820 1470 0 1 {name=l123 lab=Y3}
C {lab_pin.sym} 780 1500 0 0 {name=l124 lab=Q2}
C {lab_pin.sym} 820 1530 0 1 {name=l125 lab=Z3}
C {lab_pin.sym} 820 1500 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN37 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1220 1470 0 1 {name=l127 lab=Z3}
C {lab_pin.sym} 1180 1500 0 0 {name=l128 lab=RSTB}
C {lab_pin.sym} 1220 1530 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MP34 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 1620 1530 0 1 {name=l131 lab=Q3}
C {lab_pin.sym} 1580 1500 0 0 {name=l132 lab=B3}
C {lab_pin.sym} 1620 1470 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1620 1500 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MN34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 1720 0 1 {name=l135 lab=Q3}
C {lab_pin.sym} -20 1750 0 0 {name=l136 lab=Q2}
C {lab_pin.sym} 20 1780 0 1 {name=l137 lab=W3}
C {lab_pin.sym} 20 1750 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=MN35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 1720 0 1 {name=l139 lab=W3}
C {lab_pin.sym} 380 1750 0 0 {name=l140 lab=B3}
C {lab_pin.sym} 420 1780 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=MN36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 820 1720 0 1 {name=l143 lab=Q3}
C {lab_pin.sym} 780 1750 0 0 {name=l144 lab=RST}
C {lab_pin.sym} 820 1780 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=MP41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 1780 0 1 {name=l147 lab=X4}
C {lab_pin.sym} 1180 1750 0 0 {name=l148 lab=Q4}
C {lab_pin.sym} 1220 1720 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=MP42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 1780 0 1 {name=l151 lab=A4}
C {lab_pin.sym} 1580 1750 0 0 {name=l152 lab=Q3}
C {lab_pin.sym} 1620 1720 0 1 {name=l153 lab=X4}
C {lab_pin.sym} 1620 1750 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 1970 0 1 {name=l155 lab=A4}
C {lab_pin.sym} -20 2000 0 0 {name=l156 lab=Q4}
C {lab_pin.sym} 20 2030 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MP43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 2030 0 1 {name=l159 lab=B4}
C {lab_pin.sym} 380 2000 0 0 {name=l160 lab=Q3}
C {lab_pin.sym} 420 1970 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 420 2000 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MP46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 820 2030 0 1 {name=l163 lab=B4}
C {lab_pin.sym} 780 2000 0 0 {name=l164 lab=RSTB}
C {lab_pin.sym} 820 1970 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 820 2000 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MN42 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1220 1970 0 1 {name=l167 lab=B4}
C {lab_pin.sym} 1180 2000 0 0 {name=l168 lab=A4}
C {lab_pin.sym} 1220 2030 0 1 {name=l169 lab=Y4}
C {lab_pin.sym} 1220 2000 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MN43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1620 1970 0 1 {name=l171 lab=Y4}
C {lab_pin.sym} 1580 2000 0 0 {name=l172 lab=Q3}
C {lab_pin.sym} 1620 2030 0 1 {name=l173 lab=Z4}
C {lab_pin.sym} 1620 2000 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MN47 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 20 2220 0 1 {name=l175 lab=Z4}
C {lab_pin.sym} -20 2250 0 0 {name=l176 lab=RSTB}
C {lab_pin.sym} 20 2280 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 20 2250 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=MP44 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 420 2280 0 1 {name=l179 lab=Q4}
C {lab_pin.sym} 380 2250 0 0 {name=l180 lab=B4}
C {lab_pin.sym} 420 2220 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 420 2250 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=MN44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 2220 0 1 {name=l183 lab=Q4}
C {lab_pin.sym} 780 2250 0 0 {name=l184 lab=Q3}
C {lab_pin.sym} 820 2280 0 1 {name=l185 lab=W4}
C {lab_pin.sym} 820 2250 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=MN45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 2220 0 1 {name=l187 lab=W4}
C {lab_pin.sym} 1180 2250 0 0 {name=l188 lab=B4}
C {lab_pin.sym} 1220 2280 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1220 2250 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2250 0 0 {name=MN46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1620 2220 0 1 {name=l191 lab=Q4}
C {lab_pin.sym} 1580 2250 0 0 {name=l192 lab=RST}
C {lab_pin.sym} 1620 2280 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1620 2250 0 1 {name=l194 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2500 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 2500 0 0 {name=l195 lab=Q4}
C {lab_pin.sym} 40 2500 0 1 {name=l196 lab=Q4B}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 2500 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 2500 0 0 {name=l197 lab=Q4B}
C {lab_pin.sym} 840 2500 0 1 {name=l198 lab=OUT}
T {drives the PFD flop clock and its wire} 860 2560 0 0 0.2 0.2 {}
C {capa.sym} 1600 2500 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1600 2470 0 0 {name=l199 lab=Q1}
C {lab_pin.sym} 1600 2530 0 0 {name=l200 lab=VSS}
T {10 um between stages} 1660 2540 0 0 0.2 0.2 {}
C {capa.sym} 0 2750 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 0 2720 0 0 {name=l201 lab=Q2}
C {lab_pin.sym} 0 2780 0 0 {name=l202 lab=VSS}
C {capa.sym} 400 2750 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 400 2720 0 0 {name=l203 lab=Q3}
C {lab_pin.sym} 400 2780 0 0 {name=l204 lab=VSS}
C {capa.sym} 800 2750 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 800 2720 0 0 {name=l205 lab=Q4}
C {lab_pin.sym} 800 2780 0 0 {name=l206 lab=VSS}
