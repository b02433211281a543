v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-2} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CKP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=CKN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=IP}
C {opin.sym} -400 -150 0 0 {name=p6 lab=IN}
C {opin.sym} -400 -120 0 0 {name=p7 lab=QP}
C {opin.sym} -400 -90 0 0 {name=p8 lab=QN}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode for the 20 uA that IB sinks} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB2 l=0.5u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.95p as=1.7p pd=5.76u ps=11.36u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=CKB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {50 uA into the clock replica: the latch current that steepens the latch edges within the 16 mW at tt} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=TB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {80 uA into the tail diode} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=CKB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {replica of a clock switch at 1/16 of its width, sets its gate bias} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB5 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=6.08p as=7.28p pd=35.04u ps=43.64u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=TB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=TB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {tail diode at the tails' L of 0.5 um, so the mirror ratio holds over the corners} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RB1 w=0.5e-6 l=19.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 0 280 0 0 {name=l22 lab=CKPI}
T {clock bias, 10 k} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=RB2 w=0.5e-6 l=19.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 400 280 0 0 {name=l24 lab=CKNI}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=CC1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l25 lab=CKP}
C {lab_pin.sym} 800 280 0 0 {name=l26 lab=CKPI}
T {input coupling, VCO outputs sit at 0 V} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=CC2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l27 lab=CKN}
C {lab_pin.sym} 1200 280 0 0 {name=l28 lab=CKNI}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=RL1 w=5e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1600 280 0 0 {name=l30 lab=XP}
T {latch load, 400 ohm for the raised latch current. 38 um2, since a 7 um2 load gave 0.29 deg of spacing sigma} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RL2 w=5e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 0 530 0 0 {name=l32 lab=XN}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RL3 w=5e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 400 530 0 0 {name=l34 lab=YP}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RL4 w=5e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 800 530 0 0 {name=l36 lab=YN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=4.4p pd=23.8u ps=28.4u}
C {lab_pin.sym} 1220 470 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 1180 500 0 0 {name=l38 lab=YN}
C {lab_pin.sym} 1220 530 0 1 {name=l39 lab=TM}
C {lab_pin.sym} 1220 500 0 1 {name=l40 lab=VSS}
T {track pair, inverted feedback from the slave. 20 um: the latches gave 0.45, 0.39 and 0.36 deg of spacing sigma at ss_hot with 12, 16 and 20 um} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=4.4p pd=23.8u ps=28.4u}
C {lab_pin.sym} 1620 470 0 1 {name=l41 lab=XP}
C {lab_pin.sym} 1580 500 0 0 {name=l42 lab=YP}
C {lab_pin.sym} 1620 530 0 1 {name=l43 lab=TM}
C {lab_pin.sym} 1620 500 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 20 720 0 1 {name=l45 lab=XN}
C {lab_pin.sym} -20 750 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 20 780 0 1 {name=l47 lab=HM}
C {lab_pin.sym} 20 750 0 1 {name=l48 lab=VSS}
T {hold pair, 8 um: 12 um loads the latch nodes and slows the edge that the pre-drivers read} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 420 720 0 1 {name=l49 lab=XP}
C {lab_pin.sym} 380 750 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 420 780 0 1 {name=l51 lab=HM}
C {lab_pin.sym} 420 750 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 820 720 0 1 {name=l53 lab=TM}
C {lab_pin.sym} 780 750 0 0 {name=l54 lab=CKPI}
C {lab_pin.sym} 820 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 750 0 1 {name=l56 lab=VSS}
T {clock switch, no tail for headroom. 16 um: at 8 um its offset gave 0.27 deg of spacing sigma} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 1220 720 0 1 {name=l57 lab=HM}
C {lab_pin.sym} 1180 750 0 0 {name=l58 lab=CKNI}
C {lab_pin.sym} 1220 780 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M7 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=4.4p pd=23.8u ps=28.4u}
C {lab_pin.sym} 1620 720 0 1 {name=l61 lab=YN}
C {lab_pin.sym} 1580 750 0 0 {name=l62 lab=XP}
C {lab_pin.sym} 1620 780 0 1 {name=l63 lab=TS}
C {lab_pin.sym} 1620 750 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M8 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=4.4p pd=23.8u ps=28.4u}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=YP}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=XN}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=TS}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 420 970 0 1 {name=l69 lab=YN}
C {lab_pin.sym} 380 1000 0 0 {name=l70 lab=YP}
C {lab_pin.sym} 420 1030 0 1 {name=l71 lab=HS}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.12p pd=9.52u ps=14.12u}
C {lab_pin.sym} 820 970 0 1 {name=l73 lab=YP}
C {lab_pin.sym} 780 1000 0 0 {name=l74 lab=YN}
C {lab_pin.sym} 820 1030 0 1 {name=l75 lab=HS}
C {lab_pin.sym} 820 1000 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 1220 970 0 1 {name=l77 lab=TS}
C {lab_pin.sym} 1180 1000 0 0 {name=l78 lab=CKNI}
C {lab_pin.sym} 1220 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M12 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 1620 970 0 1 {name=l81 lab=HS}
C {lab_pin.sym} 1580 1000 0 0 {name=l82 lab=CKPI}
C {lab_pin.sym} 1620 1030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M19 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 20 1220 0 1 {name=l85 lab=PIN}
C {lab_pin.sym} -20 1250 0 0 {name=l86 lab=XP}
C {lab_pin.sym} 20 1280 0 1 {name=l87 lab=TPI}
C {lab_pin.sym} 20 1250 0 1 {name=l88 lab=VSS}
T {I pre-driver pair} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=M20 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 420 1220 0 1 {name=l89 lab=PIP}
C {lab_pin.sym} 380 1250 0 0 {name=l90 lab=XN}
C {lab_pin.sym} 420 1280 0 1 {name=l91 lab=TPI}
C {lab_pin.sym} 420 1250 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=M21 l=0.5u w=800u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=152p as=153.2p pd=876u ps=884.6u}
C {lab_pin.sym} 820 1220 0 1 {name=l93 lab=TPI}
C {lab_pin.sym} 780 1250 0 0 {name=l94 lab=TB}
C {lab_pin.sym} 820 1280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 820 1250 0 1 {name=l96 lab=VSS}
T {pre-driver tail, 1.8 mA at tt: less leaves the driver gates short of 0.5 V p-p at ss_hot. L 0.5 um, because the 2 nm length spread at 0.26 um gave 0.17 deg of sigma} 860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=M22 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 1220 1220 0 1 {name=l97 lab=PQN}
C {lab_pin.sym} 1180 1250 0 0 {name=l98 lab=YP}
C {lab_pin.sym} 1220 1280 0 1 {name=l99 lab=TPQ}
C {lab_pin.sym} 1220 1250 0 1 {name=l100 lab=VSS}
T {Q pre-driver pair} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=M23 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=3.64p pd=19.04u ps=23.64u}
C {lab_pin.sym} 1620 1220 0 1 {name=l101 lab=PQP}
C {lab_pin.sym} 1580 1250 0 0 {name=l102 lab=YN}
C {lab_pin.sym} 1620 1280 0 1 {name=l103 lab=TPQ}
C {lab_pin.sym} 1620 1250 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M24 l=0.5u w=800u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=152p as=153.2p pd=876u ps=884.6u}
C {lab_pin.sym} 20 1470 0 1 {name=l105 lab=TPQ}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=TB}
C {lab_pin.sym} 20 1530 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RP1 w=4e-6 l=6.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 400 1530 0 0 {name=l110 lab=PIP}
T {pre-driver load, 400 ohm holds the driver gates near 0.75 V; 24 um2, since 1.3 um2 gave 0.53 deg of sigma} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RP2 w=4e-6 l=6.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 800 1530 0 0 {name=l112 lab=PIN}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RP3 w=4e-6 l=6.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1200 1530 0 0 {name=l114 lab=PQP}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=RP4 w=4e-6 l=6.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1600 1530 0 0 {name=l116 lab=PQN}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=RO1 w=4e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1720 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 0 1780 0 0 {name=l118 lab=IP}
T {driver load, 310 ohm: more drops the trunk's low side onto the driver tail; 18 um2 for matching} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1750 0 0 {name=RO2 w=4e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1720 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 400 1780 0 0 {name=l120 lab=IN}
C {sg13g2_pr/rppd.sym} 800 1750 0 0 {name=RO3 w=4e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1720 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 800 1780 0 0 {name=l122 lab=QP}
C {sg13g2_pr/rppd.sym} 1200 1750 0 0 {name=RO4 w=4e-6 l=4.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1200 1780 0 0 {name=l124 lab=QN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1750 0 0 {name=M13 l=0.2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=8.8p pd=43.8u ps=52.4u}
C {lab_pin.sym} 1620 1720 0 1 {name=l125 lab=IN}
C {lab_pin.sym} 1580 1750 0 0 {name=l126 lab=PIP}
C {lab_pin.sym} 1620 1780 0 1 {name=l127 lab=TI}
C {lab_pin.sym} 1620 1750 0 1 {name=l128 lab=VSS}
T {I driver pair, 8 um2 of gate at L 0.2: a 16 um2 pair cost 0.05 V of trunk swing at ss_hot} 1660 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M14 l=0.2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=8.8p pd=43.8u ps=52.4u}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=IP}
C {lab_pin.sym} -20 2000 0 0 {name=l130 lab=PIN}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=TI}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M15 l=0.5u w=1120u ng=280 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=212.8p as=214p pd=1226.4u ps=1235u}
C {lab_pin.sym} 420 1970 0 1 {name=l133 lab=TI}
C {lab_pin.sym} 380 2000 0 0 {name=l134 lab=TB}
C {lab_pin.sym} 420 2030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 420 2000 0 1 {name=l136 lab=VSS}
T {driver tail, 2.65 mA at tt for 0.53 V p-p at lane 0 at ss_hot. L 0.5 um keeps the I and Q currents within 0.4 %} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=M16 l=0.2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=8.8p pd=43.8u ps=52.4u}
C {lab_pin.sym} 820 1970 0 1 {name=l137 lab=QN}
C {lab_pin.sym} 780 2000 0 0 {name=l138 lab=PQP}
C {lab_pin.sym} 820 2030 0 1 {name=l139 lab=TQ}
C {lab_pin.sym} 820 2000 0 1 {name=l140 lab=VSS}
T {Q driver pair} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M17 l=0.2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=7.6p as=8.8p pd=43.8u ps=52.4u}
C {lab_pin.sym} 1220 1970 0 1 {name=l141 lab=QP}
C {lab_pin.sym} 1180 2000 0 0 {name=l142 lab=PQN}
C {lab_pin.sym} 1220 2030 0 1 {name=l143 lab=TQ}
C {lab_pin.sym} 1220 2000 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M18 l=0.5u w=1120u ng=280 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=212.8p as=214p pd=1226.4u ps=1235u}
C {lab_pin.sym} 1620 1970 0 1 {name=l145 lab=TQ}
C {lab_pin.sym} 1580 2000 0 0 {name=l146 lab=TB}
C {lab_pin.sym} 1620 2030 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 2000 0 1 {name=l148 lab=VSS}
