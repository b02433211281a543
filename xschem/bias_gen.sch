v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {V/R bias, six 20 uA sinks} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -225 0 0 {name=p10 lab=VREF}
C {opin.sym} -400 -210 0 0 {name=p4 lab=IB0}
C {opin.sym} -400 -180 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 -150 0 0 {name=p6 lab=IB2}
C {opin.sym} -400 -120 0 0 {name=p7 lab=IB3}
C {opin.sym} -400 -90 0 0 {name=p8 lab=IB4}
C {opin.sym} -400 -60 0 0 {name=p9 lab=IB5}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD1 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l11 lab=D3}
T {divider unit, 30k} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RD2 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l12 lab=D3}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=VREF}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RD3 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 0 430 0 0 {name=l15 lab=VQ}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RD4 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l16 lab=VQ}
C {lab_pin.sym} 0 630 0 0 {name=l17 lab=DBOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MED l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 220 570 0 0 {name=l18 lab=DBOT}
C {lab_pin.sym} 180 600 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 220 630 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l21 lab=VSS}
T {divider off when EN low} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPR l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=VR}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l25 lab=VDD}
T {20 uA into R, long L} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RB w=1e-6 l=59.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l26 lab=VR}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
T {15.3k, the width of loop R1} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 720 30 0 0 {name=l28 lab=TAIL}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 720 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l31 lab=VDD}
T {OTA tail 10 uA} 740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 720 230 0 0 {name=l32 lab=OA}
C {lab_pin.sym} 680 200 0 0 {name=l33 lab=VR}
C {lab_pin.sym} 720 170 0 0 {name=l34 lab=TAIL}
C {lab_pin.sym} 720 200 0 0 {name=l35 lab=VDD}
T {input, non-inverting} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 920 230 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=VQ}
C {lab_pin.sym} 920 170 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 920 200 0 0 {name=l39 lab=VDD}
T {input, inverting} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 720 370 0 0 {name=l40 lab=OA}
C {lab_pin.sym} 680 400 0 0 {name=l41 lab=OA}
C {lab_pin.sym} 720 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 720 400 0 0 {name=l43 lab=VSS}
T {load diode} 740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 920 370 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 880 400 0 0 {name=l45 lab=OA}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l47 lab=VSS}
T {load mirror} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1100 130 0 0 {name=l49 lab=PG}
T {0.5 pF, dominant pole} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPC l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1320 30 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1280 0 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 1320 -30 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l53 lab=VDD}
T {copy into NMOS diode} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNDC l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1320 170 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=NC}
C {lab_pin.sym} 1320 230 0 0 {name=l56 lab=NS}
C {lab_pin.sym} 1320 200 0 0 {name=l57 lab=VSS}
T {reference cascode} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MND l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1320 370 0 0 {name=l58 lab=NS}
C {lab_pin.sym} 1280 400 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 1320 430 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l61 lab=VSS}
T {reference sink, same Vds as outputs} 1340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MPK l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1120 330 0 0 {name=l62 lab=NC}
C {lab_pin.sym} 1080 300 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 1120 270 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1120 300 0 0 {name=l65 lab=VDD}
T {cascode bias current} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MNK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1120 470 0 0 {name=l66 lab=NC}
C {lab_pin.sym} 1080 500 0 0 {name=l67 lab=NC}
C {lab_pin.sym} 1120 530 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1120 500 0 0 {name=l69 lab=VSS}
T {cascode gate, W/L an eighth} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MC0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1520 170 0 0 {name=l70 lab=IB0}
C {lab_pin.sym} 1480 200 0 0 {name=l71 lab=NC}
C {lab_pin.sym} 1520 230 0 0 {name=l72 lab=S0}
C {lab_pin.sym} 1520 200 0 0 {name=l73 lab=VSS}
T {IB0 cascode} 1540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MO0 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1520 370 0 0 {name=l74 lab=S0}
C {lab_pin.sym} 1480 400 0 0 {name=l75 lab=NB}
C {lab_pin.sym} 1520 430 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l77 lab=VSS}
T {IB0 sink 20 uA} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1720 170 0 0 {name=l78 lab=IB1}
C {lab_pin.sym} 1680 200 0 0 {name=l79 lab=NC}
C {lab_pin.sym} 1720 230 0 0 {name=l80 lab=S1}
C {lab_pin.sym} 1720 200 0 0 {name=l81 lab=VSS}
T {IB1 cascode} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MO1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1720 370 0 0 {name=l82 lab=S1}
C {lab_pin.sym} 1680 400 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 1720 430 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1720 400 0 0 {name=l85 lab=VSS}
T {IB1 sink 20 uA} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1920 170 0 0 {name=l86 lab=IB2}
C {lab_pin.sym} 1880 200 0 0 {name=l87 lab=NC}
C {lab_pin.sym} 1920 230 0 0 {name=l88 lab=S2}
C {lab_pin.sym} 1920 200 0 0 {name=l89 lab=VSS}
T {IB2 cascode} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MO2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 1920 370 0 0 {name=l90 lab=S2}
C {lab_pin.sym} 1880 400 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 1920 430 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1920 400 0 0 {name=l93 lab=VSS}
T {IB2 sink 20 uA} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MC3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 2120 170 0 0 {name=l94 lab=IB3}
C {lab_pin.sym} 2080 200 0 0 {name=l95 lab=NC}
C {lab_pin.sym} 2120 230 0 0 {name=l96 lab=S3}
C {lab_pin.sym} 2120 200 0 0 {name=l97 lab=VSS}
T {IB3 cascode} 2140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MO3 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 2120 370 0 0 {name=l98 lab=S3}
C {lab_pin.sym} 2080 400 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 2120 430 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l101 lab=VSS}
T {IB3 sink 20 uA} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MC4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 2320 170 0 0 {name=l102 lab=IB4}
C {lab_pin.sym} 2280 200 0 0 {name=l103 lab=NC}
C {lab_pin.sym} 2320 230 0 0 {name=l104 lab=S4}
C {lab_pin.sym} 2320 200 0 0 {name=l105 lab=VSS}
T {IB4 cascode} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MO4 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 2320 370 0 0 {name=l106 lab=S4}
C {lab_pin.sym} 2280 400 0 0 {name=l107 lab=NB}
C {lab_pin.sym} 2320 430 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=l109 lab=VSS}
T {IB4 sink 20 uA} 2340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MC5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 2520 170 0 0 {name=l110 lab=IB5}
C {lab_pin.sym} 2480 200 0 0 {name=l111 lab=NC}
C {lab_pin.sym} 2520 230 0 0 {name=l112 lab=S5}
C {lab_pin.sym} 2520 200 0 0 {name=l113 lab=VSS}
T {IB5 cascode} 2540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MO5 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 2520 370 0 0 {name=l114 lab=S5}
C {lab_pin.sym} 2480 400 0 0 {name=l115 lab=NB}
C {lab_pin.sym} 2520 430 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 2520 400 0 0 {name=l117 lab=VSS}
T {IB5 sink 20 uA} 2540 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 700 0 0 {name=XINV VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 700 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 440 700 0 0 {name=l119 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MSP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {lab_pin.sym} 720 730 0 0 {name=l120 lab=X}
C {lab_pin.sym} 680 700 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 720 670 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 720 700 0 0 {name=l123 lab=VDD}
T {weak pull-up, about 1 uA} 740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 920 670 0 0 {name=l124 lab=X}
C {lab_pin.sym} 880 700 0 0 {name=l125 lab=NB}
C {lab_pin.sym} 920 730 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=l127 lab=VSS}
T {releases start-up once NB is up} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1120 670 0 0 {name=l128 lab=X}
C {lab_pin.sym} 1080 700 0 0 {name=l129 lab=ENB}
C {lab_pin.sym} 1120 730 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1120 700 0 0 {name=l131 lab=VSS}
T {start-up off when EN low} 1140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1320 670 0 0 {name=l132 lab=PG}
C {lab_pin.sym} 1280 700 0 0 {name=l133 lab=X}
C {lab_pin.sym} 1320 730 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1320 700 0 0 {name=l135 lab=VSS}
T {start-up kick on PG} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 730 0 0 {name=l136 lab=PG}
C {lab_pin.sym} 1480 700 0 0 {name=l137 lab=EN}
C {lab_pin.sym} 1520 670 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1520 700 0 0 {name=l139 lab=VDD}
T {off: PG to VDD} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1720 670 0 0 {name=l140 lab=NB}
C {lab_pin.sym} 1680 700 0 0 {name=l141 lab=ENB}
C {lab_pin.sym} 1720 730 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1720 700 0 0 {name=l143 lab=VSS}
T {off: NB to VSS} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=MEC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1920 670 0 0 {name=l144 lab=NC}
C {lab_pin.sym} 1880 700 0 0 {name=l145 lab=ENB}
C {lab_pin.sym} 1920 730 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1920 700 0 0 {name=l147 lab=VSS}
T {off: NC to VSS} 1940 640 0 0 0.2 0.2 {}
C {capa.sym} 2000 1000 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 2000 970 0 0 {name=l148 lab=PG}
C {lab_pin.sym} 2000 1030 0 0 {name=l149 lab=VSS}
C {capa.sym} 2100 1000 0 0 {name=Cw2 value=60f}
C {lab_pin.sym} 2100 970 0 0 {name=l150 lab=NB}
C {lab_pin.sym} 2100 1030 0 0 {name=l151 lab=VSS}
C {capa.sym} 2200 1000 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 2200 970 0 0 {name=l152 lab=VR}
C {lab_pin.sym} 2200 1030 0 0 {name=l153 lab=VSS}
