v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter, one differential pair, both rising edges} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=O}
C {opin.sym} -400 -150 0 0 {name=p6 lab=OB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
T {60 fF: 15 fF a pin keeps the trunk above 0.5 V p-p at ss_hot} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GN}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RG1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=GP}
T {5 kohm, settles the gates in 1 ns} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RG2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=GN}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RB w=0.5e-6 l=39e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 0 280 0 0 {name=l10 lab=VB}
T {sets VB near 0.9 V} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MR l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 420 220 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 380 250 0 0 {name=l12 lab=VB}
C {lab_pin.sym} 420 280 0 1 {name=l13 lab=SR}
C {lab_pin.sym} 420 250 0 1 {name=l14 lab=VSS}
T {pair replica at 1/16 of its width} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=RR w=0.5e-6 l=34.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l15 lab=SR}
C {lab_pin.sym} 800 280 0 0 {name=l16 lab=VSS}
T {32 times RT} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPD l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 220 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1220 280 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 1220 250 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=RP w=0.5e-6 l=43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 1600 280 0 0 {name=l22 lab=VSS}
T {about 20 uA for the bleed mirror} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=D1}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=S}
C {lab_pin.sym} 20 500 0 1 {name=l26 lab=VSS}
T {8/0.2 um: a wider pair loads the trunk more than its offset costs} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M2 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 420 470 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 380 500 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 420 530 0 1 {name=l29 lab=S}
C {lab_pin.sym} 420 500 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RT w=4e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l31 lab=S}
C {lab_pin.sym} 800 530 0 0 {name=l32 lab=VSS}
T {about 0.5 mA of tail} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RL1 w=1e-6 l=7.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1200 530 0 0 {name=l34 lab=D1}
T {carries what the bleed leaves, for gain} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RL2 w=1e-6 l=7.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1600 530 0 0 {name=l36 lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MB1 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=2.04p pd=6.76u ps=13.36u}
C {lab_pin.sym} 2020 470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1980 500 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 2020 530 0 1 {name=l39 lab=D1}
C {lab_pin.sym} 2020 500 0 1 {name=l40 lab=VDD}
T {bleed, most of the side's current} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MB2 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=2.04p pd=6.76u ps=13.36u}
C {lab_pin.sym} 2420 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2380 500 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 2420 530 0 1 {name=l43 lab=D2}
C {lab_pin.sym} 2420 500 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 0 780 0 0 {name=l46 lab=A2}
T {75 fF, drops the inverters' offsets} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 750 0 0 {name=C4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l47 lab=D1}
C {lab_pin.sym} 400 780 0 0 {name=l48 lab=A1}
C {sg13g2_pr/rppd.sym} 800 750 0 0 {name=RF1 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 720 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 800 780 0 0 {name=l50 lab=B1}
T {15 kohm, holds A at the trip point} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=RF2 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l51 lab=A2}
C {lab_pin.sym} 1200 780 0 0 {name=l52 lab=B2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MN3 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.72p as=0.72p pd=5.44u ps=5.44u}
C {lab_pin.sym} 1620 720 0 1 {name=l53 lab=B2}
C {lab_pin.sym} 1580 750 0 0 {name=l54 lab=A2}
C {lab_pin.sym} 1620 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 750 0 1 {name=l56 lab=VSS}
T {largest share of the edge spread; 3/6 um keeps the extracted cell switching at ss_hot} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=MP3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 2020 720 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1980 750 0 0 {name=l58 lab=A2}
C {lab_pin.sym} 2020 780 0 1 {name=l59 lab=B2}
C {lab_pin.sym} 2020 750 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MN4 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.72p as=0.72p pd=5.44u ps=5.44u}
C {lab_pin.sym} 2420 720 0 1 {name=l61 lab=B1}
C {lab_pin.sym} 2380 750 0 0 {name=l62 lab=A1}
C {lab_pin.sym} 2420 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 750 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 750 0 0 {name=MP4 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 2820 720 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2780 750 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 2820 780 0 1 {name=l67 lab=B1}
C {lab_pin.sym} 2820 750 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN7 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.72p as=0.72p pd=5.44u ps=5.44u}
C {lab_pin.sym} 20 970 0 1 {name=l69 lab=C2}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=B2}
C {lab_pin.sym} 20 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=VSS}
T {same ratio, so the trip matches} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=B2}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=C2}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN8 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.72p as=0.72p pd=5.44u ps=5.44u}
C {lab_pin.sym} 820 970 0 1 {name=l77 lab=C1}
C {lab_pin.sym} 780 1000 0 0 {name=l78 lab=B1}
C {lab_pin.sym} 820 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 1220 970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 lab=B1}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 lab=C1}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C5 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l85 lab=C2}
C {lab_pin.sym} 0 1280 0 0 {name=l86 lab=F2}
T {second coupling: at ss_hot mismatch allows one DC-coupled stage after a self-biased one} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1250 0 0 {name=C6 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1220 0 0 {name=l87 lab=C1}
C {lab_pin.sym} 400 1280 0 0 {name=l88 lab=F1}
C {sg13g2_pr/rppd.sym} 800 1250 0 0 {name=RF3 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1220 0 0 {name=l89 lab=F1}
C {lab_pin.sym} 800 1280 0 0 {name=l90 lab=G1}
C {sg13g2_pr/rppd.sym} 1200 1250 0 0 {name=RF4 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1220 0 0 {name=l91 lab=F2}
C {lab_pin.sym} 1200 1280 0 0 {name=l92 lab=G2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=MN9 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.06p pd=5.52u ps=8.12u}
C {lab_pin.sym} 1620 1220 0 1 {name=l93 lab=G2}
C {lab_pin.sym} 1580 1250 0 0 {name=l94 lab=F2}
C {lab_pin.sym} 1620 1280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 1250 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MP9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 2020 1220 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1980 1250 0 0 {name=l98 lab=F2}
C {lab_pin.sym} 2020 1280 0 1 {name=l99 lab=G2}
C {lab_pin.sym} 2020 1250 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1250 0 0 {name=MN10 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.06p pd=5.52u ps=8.12u}
C {lab_pin.sym} 2420 1220 0 1 {name=l101 lab=G1}
C {lab_pin.sym} 2380 1250 0 0 {name=l102 lab=F1}
C {lab_pin.sym} 2420 1280 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 1250 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1250 0 0 {name=MP10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 2820 1220 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2780 1250 0 0 {name=l106 lab=F1}
C {lab_pin.sym} 2820 1280 0 1 {name=l107 lab=G1}
C {lab_pin.sym} 2820 1250 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN5 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=1.44p pd=8.28u ps=10.88u}
C {lab_pin.sym} 20 1470 0 1 {name=l109 lab=O}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=G2}
C {lab_pin.sym} 20 1530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l112 lab=VSS}
T {drives the 42 fF sampler load} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.28p as=2.88p pd=14.28u ps=18.88u}
C {lab_pin.sym} 420 1470 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l114 lab=G2}
C {lab_pin.sym} 420 1530 0 1 {name=l115 lab=O}
C {lab_pin.sym} 420 1500 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN6 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=1.44p pd=8.28u ps=10.88u}
C {lab_pin.sym} 820 1470 0 1 {name=l117 lab=OB}
C {lab_pin.sym} 780 1500 0 0 {name=l118 lab=G1}
C {lab_pin.sym} 820 1530 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP6 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.28p as=2.88p pd=14.28u ps=18.88u}
C {lab_pin.sym} 1220 1470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l122 lab=G1}
C {lab_pin.sym} 1220 1530 0 1 {name=l123 lab=OB}
C {lab_pin.sym} 1220 1500 0 1 {name=l124 lab=VDD}
