v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {current-steering charge pump with clamps and preset} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=DNB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=PRESET}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=IB}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=CSREF}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=10.9p pd=51u ps=63.6u}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=VDD}
T {IB diode, 20 uA sunk by bias_gen} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPN l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=10.9p pd=51u ps=63.6u}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=NREP}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 220 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l19 lab=VDD}
T {copy for the NMOS side} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=RNB w=1e-06 l=6.94e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 70 0 0 {name=l20 lab=NREP}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=NBIAS}
T {18k: MPN drain near IB, NREP biases the cascode} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNI l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 220 170 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l25 lab=VSS}
T {NMOS reference diode} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPU l=1u w=336u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=63.8p as=65.6p pd=357u ps=370u}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=SU}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 420 -30 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l29 lab=VDD}
T {up source x7, 140 uA, Vdsat 0.15 V} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MSU1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 420 230 0 0 {name=l30 lab=VCTRL}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=UPBS}
C {lab_pin.sym} 420 170 0 0 {name=l32 lab=SU}
C {lab_pin.sym} 420 200 0 0 {name=l33 lab=VDD}
T {up switch to VCTRL} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MSU2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 620 230 0 0 {name=l34 lab=DUMP}
C {lab_pin.sym} 580 200 0 0 {name=l35 lab=UPS}
C {lab_pin.sym} 620 170 0 0 {name=l36 lab=SU}
C {lab_pin.sym} 620 200 0 0 {name=l37 lab=VDD}
T {up switch to dump} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSD1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=2.04p pd=6.76u ps=13.4u}
C {lab_pin.sym} 420 370 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 380 400 0 0 {name=l39 lab=DNS}
C {lab_pin.sym} 420 430 0 0 {name=l40 lab=SD}
C {lab_pin.sym} 420 400 0 0 {name=l41 lab=VSS}
T {down switch to VCTRL} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MSD2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=2.04p pd=6.76u ps=13.4u}
C {lab_pin.sym} 620 370 0 0 {name=l42 lab=DUMP}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=DNBS}
C {lab_pin.sym} 620 430 0 0 {name=l44 lab=SD}
C {lab_pin.sym} 620 400 0 0 {name=l45 lab=VSS}
T {down switch to dump} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNDC l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=10.6p as=11.8p pd=61.3u ps=69.9u}
C {lab_pin.sym} 420 570 0 0 {name=l46 lab=SD}
C {lab_pin.sym} 380 600 0 0 {name=l47 lab=NREP}
C {lab_pin.sym} 420 630 0 0 {name=l48 lab=SC}
C {lab_pin.sym} 420 600 0 0 {name=l49 lab=VSS}
T {cascode, MND drain at the MNI level} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MND l=1u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=10.6p as=11.8p pd=61.3u ps=69.9u}
C {lab_pin.sym} 420 770 0 0 {name=l50 lab=SC}
C {lab_pin.sym} 380 800 0 0 {name=l51 lab=NBIAS}
C {lab_pin.sym} 420 830 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l53 lab=VSS}
T {down source x7, 140 uA} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MAT l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.5u ps=26.1u}
C {lab_pin.sym} 820 570 0 0 {name=l54 lab=ATAIL}
C {lab_pin.sym} 780 600 0 0 {name=l55 lab=NBIAS}
C {lab_pin.sym} 820 630 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l57 lab=VSS}
T {amplifier tail 40 uA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MA1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.8u ps=21.4u}
C {lab_pin.sym} 820 370 0 0 {name=l58 lab=AM}
C {lab_pin.sym} 780 400 0 0 {name=l59 lab=VCTRL}
C {lab_pin.sym} 820 430 0 0 {name=l60 lab=ATAIL}
C {lab_pin.sym} 820 400 0 0 {name=l61 lab=VSS}
T {input, follows VCTRL} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MA2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.9p as=3.4p pd=10.8u ps=21.4u}
C {lab_pin.sym} 1020 370 0 0 {name=l62 lab=DUMP}
C {lab_pin.sym} 980 400 0 0 {name=l63 lab=DUMP}
C {lab_pin.sym} 1020 430 0 0 {name=l64 lab=ATAIL}
C {lab_pin.sym} 1020 400 0 0 {name=l65 lab=VSS}
T {input, unity feedback} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MA3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 820 230 0 0 {name=l66 lab=AM}
C {lab_pin.sym} 780 200 0 0 {name=l67 lab=AM}
C {lab_pin.sym} 820 170 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l69 lab=VDD}
T {load diode} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MA4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 1020 230 0 0 {name=l70 lab=DUMP}
C {lab_pin.sym} 980 200 0 0 {name=l71 lab=AM}
C {lab_pin.sym} 1020 170 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l73 lab=VDD}
T {load mirror} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CD model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l74 lab=DUMP}
C {lab_pin.sym} 1200 430 0 0 {name=l75 lab=VSS}
T {1 pF, absorbs the dump current of a pulse} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MF1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1420 -30 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l77 lab=VCTRL}
C {lab_pin.sym} 1420 30 0 0 {name=l78 lab=FV}
C {lab_pin.sym} 1420 0 0 0 {name=l79 lab=VSS}
T {follower on VCTRL} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 200 0 0 {name=RCE w=1e-06 l=2.87e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 170 0 0 {name=l80 lab=FV}
C {lab_pin.sym} 1420 230 0 0 {name=l81 lab=FVH}
T {ceiling offset 7.5k x 10 uA} 1460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MF1S l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1420 370 0 0 {name=l82 lab=FVH}
C {lab_pin.sym} 1380 400 0 0 {name=l83 lab=NBIAS}
C {lab_pin.sym} 1420 430 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l85 lab=VSS}
T {follower sink 10 uA} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MF2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1620 -30 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l87 lab=CSREF}
C {lab_pin.sym} 1620 30 0 0 {name=l88 lab=FC}
C {lab_pin.sym} 1620 0 0 0 {name=l89 lab=VSS}
T {follower on CSREF, no DC load} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 200 0 0 {name=RFL w=1e-06 l=5.78e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l90 lab=FC}
C {lab_pin.sym} 1620 230 0 0 {name=l91 lab=FCL}
T {floor offset 15k x 10 uA} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=CFL model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l92 lab=FCL}
C {lab_pin.sym} 1700 330 0 0 {name=l93 lab=VSS}
T {0.5 pF holds the floor level against comparator kickback} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=CFC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l94 lab=FC}
C {lab_pin.sym} 1700 130 0 0 {name=l95 lab=VSS}
T {0.5 pF holds the ceiling level} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MF2S l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1620 370 0 0 {name=l96 lab=FCL}
C {lab_pin.sym} 1580 400 0 0 {name=l97 lab=NBIAS}
C {lab_pin.sym} 1620 430 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l99 lab=VSS}
T {follower sink 10 uA} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MLT l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=36.5p as=38.3p pd=204u ps=217u}
C {lab_pin.sym} 1820 30 0 0 {name=l100 lab=LTAIL}
C {lab_pin.sym} 1780 0 0 0 {name=l101 lab=IB}
C {lab_pin.sym} 1820 -30 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l103 lab=VDD}
T {comparator tail 80 uA for a fast trip} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=ML1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 1820 230 0 0 {name=l104 lab=LM}
C {lab_pin.sym} 1780 200 0 0 {name=l105 lab=FV}
C {lab_pin.sym} 1820 170 0 0 {name=l106 lab=LTAIL}
C {lab_pin.sym} 1820 200 0 0 {name=l107 lab=VDD}
T {short L for a 0.35 ns trip} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=ML2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 2020 230 0 0 {name=l108 lab=LOUT}
C {lab_pin.sym} 1980 200 0 0 {name=l109 lab=FCL}
C {lab_pin.sym} 2020 170 0 0 {name=l110 lab=LTAIL}
C {lab_pin.sym} 2020 200 0 0 {name=l111 lab=VDD}
T {floor reference side} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=ML3 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 1820 370 0 0 {name=l112 lab=LM}
C {lab_pin.sym} 1780 400 0 0 {name=l113 lab=LM}
C {lab_pin.sym} 1820 430 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l115 lab=VSS}
T {load diode} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=ML4 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 2020 370 0 0 {name=l116 lab=LOUT}
C {lab_pin.sym} 1980 400 0 0 {name=l117 lab=LM}
C {lab_pin.sym} 2020 430 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l119 lab=VSS}
T {load mirror} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 400 0 0 {name=XL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2160 400 0 0 {name=l120 lab=LOUT}
C {lab_pin.sym} 2240 400 0 0 {name=l121 lab=LOWB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 400 0 0 {name=XL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2360 400 0 0 {name=l122 lab=LOWB}
C {lab_pin.sym} 2440 400 0 0 {name=l123 lab=OKLO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MHT l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=36.5p as=38.3p pd=204u ps=217u}
C {lab_pin.sym} 2620 30 0 0 {name=l124 lab=HTAIL}
C {lab_pin.sym} 2580 0 0 0 {name=l125 lab=IB}
C {lab_pin.sym} 2620 -30 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 2620 0 0 0 {name=l127 lab=VDD}
T {comparator tail 80 uA for a fast trip} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MH1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 2620 230 0 0 {name=l128 lab=HM}
C {lab_pin.sym} 2580 200 0 0 {name=l129 lab=FVH}
C {lab_pin.sym} 2620 170 0 0 {name=l130 lab=HTAIL}
C {lab_pin.sym} 2620 200 0 0 {name=l131 lab=VDD}
T {short L for a fast trip} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MH2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 2820 230 0 0 {name=l132 lab=HOUT}
C {lab_pin.sym} 2780 200 0 0 {name=l133 lab=FC}
C {lab_pin.sym} 2820 170 0 0 {name=l134 lab=HTAIL}
C {lab_pin.sym} 2820 200 0 0 {name=l135 lab=VDD}
T {ceiling reference side} 2840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MH3 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 2620 370 0 0 {name=l136 lab=HM}
C {lab_pin.sym} 2580 400 0 0 {name=l137 lab=HM}
C {lab_pin.sym} 2620 430 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l139 lab=VSS}
T {load diode} 2640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MH4 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 2820 370 0 0 {name=l140 lab=HOUT}
C {lab_pin.sym} 2780 400 0 0 {name=l141 lab=HM}
C {lab_pin.sym} 2820 430 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l143 lab=VSS}
T {load mirror} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 400 0 0 {name=XH1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960 400 0 0 {name=l144 lab=HOUT}
C {lab_pin.sym} 3040 400 0 0 {name=l145 lab=OKHI}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3200 400 0 0 {name=XH2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3160 400 0 0 {name=l146 lab=OKHI}
C {lab_pin.sym} 3240 400 0 0 {name=l147 lab=HIGH}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 900 0 0 {name=XEN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 900 0 0 {name=l148 lab=EN}
C {lab_pin.sym} 40 900 0 0 {name=l149 lab=ENB}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 200 900 0 0 {name=XUPS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 860 0 0 {name=l150 lab=UP}
C {lab_pin.sym} 140 900 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 140 940 0 0 {name=l152 lab=OKHI}
C {lab_pin.sym} 260 900 0 0 {name=l153 lab=UPS}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 400 900 0 0 {name=XUPBS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 860 0 0 {name=l154 lab=UPB}
C {lab_pin.sym} 340 900 0 0 {name=l155 lab=ENB}
C {lab_pin.sym} 340 940 0 0 {name=l156 lab=HIGH}
C {lab_pin.sym} 460 900 0 0 {name=l157 lab=UPBS}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 600 900 0 0 {name=XDNS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 860 0 0 {name=l158 lab=DN}
C {lab_pin.sym} 540 900 0 0 {name=l159 lab=EN}
C {lab_pin.sym} 540 940 0 0 {name=l160 lab=OKLO}
C {lab_pin.sym} 660 900 0 0 {name=l161 lab=DNS}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 800 900 0 0 {name=XDNBS VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 860 0 0 {name=l162 lab=DNB}
C {lab_pin.sym} 740 900 0 0 {name=l163 lab=ENB}
C {lab_pin.sym} 740 940 0 0 {name=l164 lab=LOWB}
C {lab_pin.sym} 860 900 0 0 {name=l165 lab=DNBS}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RPT w=1e-06 l=3.45e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l166 lab=CSREF}
C {lab_pin.sym} 1400 830 0 0 {name=l167 lab=PTAP}
T {ratio 0.85: set by RPT and RPB lengths} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RPB w=1e-06 l=0.000197 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l168 lab=PTAP}
C {lab_pin.sym} 1400 1030 0 0 {name=l169 lab=PBOT}
T {51k, about 13 uA from CSREF in preset} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1420 1170 0 0 {name=l170 lab=PBOT}
C {lab_pin.sym} 1380 1200 0 0 {name=l171 lab=PRESET}
C {lab_pin.sym} 1420 1230 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l173 lab=VSS}
T {divider on only in preset} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 900 0 0 {name=XPR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 900 0 0 {name=l174 lab=PRESET}
C {lab_pin.sym} 1640 900 0 0 {name=l175 lab=PRESETB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MTN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1820 870 0 0 {name=l176 lab=VCTRL}
C {lab_pin.sym} 1780 900 0 0 {name=l177 lab=PRESET}
C {lab_pin.sym} 1820 930 0 0 {name=l178 lab=PTAP}
C {lab_pin.sym} 1820 900 0 0 {name=l179 lab=VSS}
T {preset gate} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 930 0 0 {name=l180 lab=VCTRL}
C {lab_pin.sym} 1980 900 0 0 {name=l181 lab=PRESETB}
C {lab_pin.sym} 2020 870 0 0 {name=l182 lab=PTAP}
C {lab_pin.sym} 2020 900 0 0 {name=l183 lab=VDD}
T {preset gate} 2040 840 0 0 0.2 0.2 {}
C {capa.sym} 3000 1200 0 0 {name=Cw1 value=4f}
C {lab_pin.sym} 3000 1170 0 0 {name=l184 lab=SU}
C {lab_pin.sym} 3000 1230 0 0 {name=l185 lab=VSS}
C {capa.sym} 3100 1200 0 0 {name=Cw2 value=4f}
C {lab_pin.sym} 3100 1170 0 0 {name=l186 lab=SD}
C {lab_pin.sym} 3100 1230 0 0 {name=l187 lab=VSS}
C {capa.sym} 3200 1200 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 3200 1170 0 0 {name=l188 lab=DUMP}
C {lab_pin.sym} 3200 1230 0 0 {name=l189 lab=VSS}
C {capa.sym} 3300 1200 0 0 {name=Cw4 value=6f}
C {lab_pin.sym} 3300 1170 0 0 {name=l190 lab=UPS}
C {lab_pin.sym} 3300 1230 0 0 {name=l191 lab=VSS}
C {capa.sym} 3400 1200 0 0 {name=Cw5 value=6f}
C {lab_pin.sym} 3400 1170 0 0 {name=l192 lab=UPBS}
C {lab_pin.sym} 3400 1230 0 0 {name=l193 lab=VSS}
C {capa.sym} 3500 1200 0 0 {name=Cw6 value=6f}
C {lab_pin.sym} 3500 1170 0 0 {name=l194 lab=DNS}
C {lab_pin.sym} 3500 1230 0 0 {name=l195 lab=VSS}
C {capa.sym} 3600 1200 0 0 {name=Cw7 value=6f}
C {lab_pin.sym} 3600 1170 0 0 {name=l196 lab=DNBS}
C {lab_pin.sym} 3600 1230 0 0 {name=l197 lab=VSS}
C {capa.sym} 3700 1200 0 0 {name=Cw8 value=20f}
C {lab_pin.sym} 3700 1170 0 0 {name=l198 lab=IB}
C {lab_pin.sym} 3700 1230 0 0 {name=l199 lab=VSS}
C {capa.sym} 3800 1200 0 0 {name=Cw9 value=20f}
C {lab_pin.sym} 3800 1170 0 0 {name=l200 lab=NBIAS}
C {lab_pin.sym} 3800 1230 0 0 {name=l201 lab=VSS}
