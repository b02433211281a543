v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=O}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.2p as=2.2p pd=14.2u ps=14.2u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, 2 um2 a side for offset} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.2p as=2.2p pd=14.2u ps=14.2u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=P1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=S1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=N1}
T {load, drops the common mode for the next pair} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=P1}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=VSS}
T {tail biased by the input common mode, IB unused} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 20 220 0 1 {name=l15 lab=A}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=P1}
C {lab_pin.sym} 20 280 0 1 {name=l17 lab=S2}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 420 220 0 1 {name=l19 lab=B}
C {lab_pin.sym} 380 250 0 0 {name=l20 lab=N1}
C {lab_pin.sym} 420 280 0 1 {name=l21 lab=S2}
C {lab_pin.sym} 420 250 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 820 280 0 1 {name=l23 lab=A}
C {lab_pin.sym} 780 250 0 0 {name=l24 lab=A}
C {lab_pin.sym} 820 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l26 lab=VDD}
T {mirror, B rises as INP crosses INN} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 1220 280 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1180 250 0 0 {name=l28 lab=A}
C {lab_pin.sym} 1220 220 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1220 250 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=R4 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l31 lab=S2}
C {lab_pin.sym} 1600 280 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C1 model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=B}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=BI}
T {40 fF, lets the inverter bias itself} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R5 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l35 lab=C}
C {lab_pin.sym} 400 530 0 0 {name=l36 lab=BI}
T {feedback, holds BI at the inverter threshold} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.57p as=1.02p pd=3.76u ps=7.36u}
C {lab_pin.sym} 820 470 0 1 {name=l37 lab=C}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=BI}
C {lab_pin.sym} 820 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l40 lab=VSS}
T {first two inverters 3/6 um: at ss_hot 1.5/3 um leaves the output stuck above 0.3 V} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 1220 530 0 1 {name=l41 lab=C}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=BI}
C {lab_pin.sym} 1220 470 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.57p as=1.02p pd=3.76u ps=7.36u}
C {lab_pin.sym} 1620 470 0 1 {name=l45 lab=D}
C {lab_pin.sym} 1580 500 0 0 {name=l46 lab=C}
C {lab_pin.sym} 1620 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M10 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 20 780 0 1 {name=l49 lab=D}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=C}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 720 0 1 {name=l53 lab=E}
C {lab_pin.sym} 380 750 0 0 {name=l54 lab=D}
C {lab_pin.sym} 420 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 820 780 0 1 {name=l57 lab=E}
C {lab_pin.sym} 780 750 0 0 {name=l58 lab=D}
C {lab_pin.sym} 820 720 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 1220 720 0 1 {name=l61 lab=O}
C {lab_pin.sym} 1180 750 0 0 {name=l62 lab=E}
C {lab_pin.sym} 1220 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 1620 780 0 1 {name=l65 lab=O}
C {lab_pin.sym} 1580 750 0 0 {name=l66 lab=E}
C {lab_pin.sym} 1620 720 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 750 0 1 {name=l68 lab=VDD}
