v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {current-steering charge pump with matched sources, clamps and preset} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=DN}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=PRESET}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=VREF}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VCTRL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=10.92p pd=51.04u ps=63.64u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB diode, 20 uA sunk by bias_gen} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPN l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=10.92p pd=51.04u ps=63.64u}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=NREP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {copy of IB for the NMOS side} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RNB w=1e-06 l=6.94e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NREP}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=NBIAS}
T {18k lifts the copy to the IB level and biases the cascodes} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=NBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
T {NMOS reference diode} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPU l=1u w=336u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=63.84p as=65.64p pd=357.3u ps=369.9u}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=SU}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=PG}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VDD}
T {up source x7, 140 uA; its gate PG follows the down source through the matching loop} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPUR l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=10.92p pd=51.04u ps=63.64u}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=SUR}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VDD}
T {replica of the up source at 1/7} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSUR l=0.13u w=2.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.7752p as=0.7752p pd=5.24u ps=5.24u}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=REP}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=SUR}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=VDD}
T {replica of the on up switch} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MSDR l=0.13u w=1.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.5848p as=0.5848p pd=4.12u ps=4.12u}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=REP}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=SDR}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=VSS}
T {replica of the on down switch} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNDCR l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=SDR}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=NREP}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=SCR}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=VSS}
T {replica cascode at 1/7} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNDR l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=SCR}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 1820 30 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l38 lab=VSS}
T {replica down source at 1/7} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MQT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 -30 0 0 {name=l39 lab=QTAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l40 lab=NBIAS}
C {lab_pin.sym} 2020 30 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l42 lab=VSS}
T {matching amplifier tail 10 uA} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MQ1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 -30 0 0 {name=l43 lab=QD}
C {lab_pin.sym} 2180 0 0 0 {name=l44 lab=REP}
C {lab_pin.sym} 2220 30 0 0 {name=l45 lab=QTAIL}
C {lab_pin.sym} 2220 0 0 0 {name=l46 lab=VSS}
T {senses the replica middle node} 2240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MQ2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 170 0 0 {name=l47 lab=PG}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=VCTRL}
C {lab_pin.sym} 20 230 0 0 {name=l49 lab=QTAIL}
C {lab_pin.sym} 20 200 0 0 {name=l50 lab=VSS}
T {senses VCTRL, so up matches down at every VCTRL} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MQ3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 220 230 0 0 {name=l51 lab=QD}
C {lab_pin.sym} 180 200 0 0 {name=l52 lab=QD}
C {lab_pin.sym} 220 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l54 lab=VDD}
T {load diode} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MQ4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 230 0 0 {name=l55 lab=PG}
C {lab_pin.sym} 380 200 0 0 {name=l56 lab=QD}
C {lab_pin.sym} 420 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l58 lab=VDD}
T {load mirror, output PG} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CQ model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l59 lab=PG}
C {lab_pin.sym} 600 230 0 0 {name=l60 lab=REP}
T {0.6 pF Miller capacitor splits the PG and REP poles} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNDC l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=10.64p as=11.84p pd=61.32u ps=69.92u}
C {lab_pin.sym} 820 170 0 0 {name=l61 lab=SD}
C {lab_pin.sym} 780 200 0 0 {name=l62 lab=NREP}
C {lab_pin.sym} 820 230 0 0 {name=l63 lab=SC}
C {lab_pin.sym} 820 200 0 0 {name=l64 lab=VSS}
T {cascode, MND drain at the MNI level} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MND l=1u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=10.64p as=11.84p pd=61.32u ps=69.92u}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=SC}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=NBIAS}
C {lab_pin.sym} 1020 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=VSS}
T {down source x7, 140 uA} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MSU1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 1220 230 0 0 {name=l69 lab=VCTRL}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=UPG}
C {lab_pin.sym} 1220 170 0 0 {name=l71 lab=SU}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=VDD}
T {up switch to VCTRL} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MSU2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 1420 230 0 0 {name=l73 lab=DUMP}
C {lab_pin.sym} 1380 200 0 0 {name=l74 lab=UPD}
C {lab_pin.sym} 1420 170 0 0 {name=l75 lab=SU}
C {lab_pin.sym} 1420 200 0 0 {name=l76 lab=VDD}
T {up switch to dump} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MSD1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.28p as=3.18p pd=13.52u ps=20.12u}
C {lab_pin.sym} 1620 170 0 0 {name=l77 lab=VCTRL}
C {lab_pin.sym} 1580 200 0 0 {name=l78 lab=DNG}
C {lab_pin.sym} 1620 230 0 0 {name=l79 lab=SD}
C {lab_pin.sym} 1620 200 0 0 {name=l80 lab=VSS}
T {down switch to VCTRL} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSD2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.28p as=3.18p pd=13.52u ps=20.12u}
C {lab_pin.sym} 1820 170 0 0 {name=l81 lab=DUMP}
C {lab_pin.sym} 1780 200 0 0 {name=l82 lab=DND}
C {lab_pin.sym} 1820 230 0 0 {name=l83 lab=SD}
C {lab_pin.sym} 1820 200 0 0 {name=l84 lab=VSS}
T {down switch to dump} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MSU1D l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 2020 230 0 0 {name=l85 lab=VCTRL}
C {lab_pin.sym} 1980 200 0 0 {name=l86 lab=UPD}
C {lab_pin.sym} 2020 170 0 0 {name=l87 lab=VCTRL}
C {lab_pin.sym} 2020 200 0 0 {name=l88 lab=VDD}
T {half-size dummy on VCTRL, cancels the channel charge of MSU1} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MSU2D l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 2220 230 0 0 {name=l89 lab=DUMP}
C {lab_pin.sym} 2180 200 0 0 {name=l90 lab=UPG}
C {lab_pin.sym} 2220 170 0 0 {name=l91 lab=DUMP}
C {lab_pin.sym} 2220 200 0 0 {name=l92 lab=VDD}
T {half-size dummy on DUMP, balances the gate loads of the up pair} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSD1D l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=2.04p pd=6.76u ps=13.36u}
C {lab_pin.sym} 20 370 0 0 {name=l93 lab=VCTRL}
C {lab_pin.sym} -20 400 0 0 {name=l94 lab=DND}
C {lab_pin.sym} 20 430 0 0 {name=l95 lab=VCTRL}
C {lab_pin.sym} 20 400 0 0 {name=l96 lab=VSS}
T {half-size dummy on VCTRL, cancels the channel charge of MSD1} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSD2D l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.14p as=2.04p pd=6.76u ps=13.36u}
C {lab_pin.sym} 220 370 0 0 {name=l97 lab=DUMP}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=DNG}
C {lab_pin.sym} 220 430 0 0 {name=l99 lab=DUMP}
C {lab_pin.sym} 220 400 0 0 {name=l100 lab=VSS}
T {half-size dummy on DUMP, balances the gate loads of the down pair} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MUA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 370 0 0 {name=l101 lab=UA1}
C {lab_pin.sym} 380 400 0 0 {name=l102 lab=UP}
C {lab_pin.sym} 420 430 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l104 lab=VSS}
T {first inverter of the UP true path} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MUA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 620 430 0 0 {name=l105 lab=UA1}
C {lab_pin.sym} 580 400 0 0 {name=l106 lab=UP}
C {lab_pin.sym} 620 370 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l108 lab=VDD}
T {first inverter of the UP true path} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MUA2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 370 0 0 {name=l109 lab=UPD}
C {lab_pin.sym} 780 400 0 0 {name=l110 lab=UA1}
C {lab_pin.sym} 820 430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l112 lab=VSS}
T {driver of UPD, the up dump gate} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MUA2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.272p as=0.272p pd=2.28u ps=2.28u}
C {lab_pin.sym} 1020 430 0 0 {name=l113 lab=UPD}
C {lab_pin.sym} 980 400 0 0 {name=l114 lab=UA1}
C {lab_pin.sym} 1020 370 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l116 lab=VDD}
T {weak pull-up: slow rise balances the up and down pulse charge, trimmed to centre the offset} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 370 0 0 {name=l117 lab=UB1}
C {lab_pin.sym} 1180 400 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l119 lab=UP}
C {lab_pin.sym} 1220 400 0 0 {name=l120 lab=VSS}
T {pass gate matches one inverter delay in the UP complement path} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1420 430 0 0 {name=l121 lab=UB1}
C {lab_pin.sym} 1380 400 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1420 370 0 0 {name=l123 lab=UP}
C {lab_pin.sym} 1420 400 0 0 {name=l124 lab=VDD}
T {pass gate matches one inverter delay in the UP complement path} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MUB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 370 0 0 {name=l125 lab=UPG}
C {lab_pin.sym} 1580 400 0 0 {name=l126 lab=UB1}
C {lab_pin.sym} 1620 430 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l128 lab=VSS}
T {driver of UPG, the up output gate} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MUB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 430 0 0 {name=l129 lab=UPG}
C {lab_pin.sym} 1780 400 0 0 {name=l130 lab=UB1}
C {lab_pin.sym} 1820 370 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l132 lab=VDD}
T {weak pull-up: slow rise balances the up and down pulse charge} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MUX1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 2020 370 0 0 {name=l133 lab=UPG}
C {lab_pin.sym} 1980 400 0 0 {name=l134 lab=UPD}
C {lab_pin.sym} 2020 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l136 lab=VSS}
T {keeper ties the UPD and UPG crossings together} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MUX1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 430 0 0 {name=l137 lab=UPG}
C {lab_pin.sym} 2180 400 0 0 {name=l138 lab=UPD}
C {lab_pin.sym} 2220 370 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2220 400 0 0 {name=l140 lab=VDD}
T {keeper ties the UPD and UPG crossings together} 2240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MUX2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 570 0 0 {name=l141 lab=UPD}
C {lab_pin.sym} -20 600 0 0 {name=l142 lab=UPG}
C {lab_pin.sym} 20 630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l144 lab=VSS}
T {keeper ties the UPD and UPG crossings together} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MUX2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 220 630 0 0 {name=l145 lab=UPD}
C {lab_pin.sym} 180 600 0 0 {name=l146 lab=UPG}
C {lab_pin.sym} 220 570 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l148 lab=VDD}
T {keeper ties the UPD and UPG crossings together} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 570 0 0 {name=l149 lab=DA1}
C {lab_pin.sym} 380 600 0 0 {name=l150 lab=DN}
C {lab_pin.sym} 420 630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l152 lab=VSS}
T {first inverter of the DN true path} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MDA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 620 630 0 0 {name=l153 lab=DA1}
C {lab_pin.sym} 580 600 0 0 {name=l154 lab=DN}
C {lab_pin.sym} 620 570 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l156 lab=VDD}
T {first inverter of the DN true path} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MDA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 820 570 0 0 {name=l157 lab=DNG}
C {lab_pin.sym} 780 600 0 0 {name=l158 lab=DA1}
C {lab_pin.sym} 820 630 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l160 lab=VSS}
T {weak pull-down: slow fall balances the up and down pulse charge} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MDA2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1020 630 0 0 {name=l161 lab=DNG}
C {lab_pin.sym} 980 600 0 0 {name=l162 lab=DA1}
C {lab_pin.sym} 1020 570 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l164 lab=VDD}
T {driver of DNG, the down output gate} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MDTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l165 lab=DB1}
C {lab_pin.sym} 1180 600 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l167 lab=DN}
C {lab_pin.sym} 1220 600 0 0 {name=l168 lab=VSS}
T {pass gate matches one inverter delay in the DN complement path} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MDTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1420 630 0 0 {name=l169 lab=DB1}
C {lab_pin.sym} 1380 600 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1420 570 0 0 {name=l171 lab=DN}
C {lab_pin.sym} 1420 600 0 0 {name=l172 lab=VDD}
T {pass gate matches one inverter delay in the DN complement path} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MDB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1620 570 0 0 {name=l173 lab=DND}
C {lab_pin.sym} 1580 600 0 0 {name=l174 lab=DB1}
C {lab_pin.sym} 1620 630 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l176 lab=VSS}
T {weak pull-down: slow fall balances the up and down pulse charge} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MDB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1820 630 0 0 {name=l177 lab=DND}
C {lab_pin.sym} 1780 600 0 0 {name=l178 lab=DB1}
C {lab_pin.sym} 1820 570 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=l180 lab=VDD}
T {driver of DND, the down dump gate} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MDX1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 2020 570 0 0 {name=l181 lab=DND}
C {lab_pin.sym} 1980 600 0 0 {name=l182 lab=DNG}
C {lab_pin.sym} 2020 630 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l184 lab=VSS}
T {keeper ties the DNG and DND crossings together} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MDX1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2220 630 0 0 {name=l185 lab=DND}
C {lab_pin.sym} 2180 600 0 0 {name=l186 lab=DNG}
C {lab_pin.sym} 2220 570 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2220 600 0 0 {name=l188 lab=VDD}
T {keeper ties the DNG and DND crossings together} 2240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDX2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 770 0 0 {name=l189 lab=DNG}
C {lab_pin.sym} -20 800 0 0 {name=l190 lab=DND}
C {lab_pin.sym} 20 830 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l192 lab=VSS}
T {keeper ties the DNG and DND crossings together} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MDX2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 220 830 0 0 {name=l193 lab=DNG}
C {lab_pin.sym} 180 800 0 0 {name=l194 lab=DND}
C {lab_pin.sym} 220 770 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l196 lab=VDD}
T {keeper ties the DNG and DND crossings together} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MAT l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 420 770 0 0 {name=l197 lab=ATAIL}
C {lab_pin.sym} 380 800 0 0 {name=l198 lab=NBIAS}
C {lab_pin.sym} 420 830 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l200 lab=VSS}
T {dump amplifier tail 40 uA} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MA1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 620 770 0 0 {name=l201 lab=AM}
C {lab_pin.sym} 580 800 0 0 {name=l202 lab=VCTRL}
C {lab_pin.sym} 620 830 0 0 {name=l203 lab=ATAIL}
C {lab_pin.sym} 620 800 0 0 {name=l204 lab=VSS}
T {input, follows VCTRL} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MA2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 820 770 0 0 {name=l205 lab=DUMP}
C {lab_pin.sym} 780 800 0 0 {name=l206 lab=DUMP}
C {lab_pin.sym} 820 830 0 0 {name=l207 lab=ATAIL}
C {lab_pin.sym} 820 800 0 0 {name=l208 lab=VSS}
T {input, unity feedback} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MA3 l=1u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.4p as=32.8p pd=167.6u ps=184.2u}
C {lab_pin.sym} 1020 830 0 0 {name=l209 lab=AM}
C {lab_pin.sym} 980 800 0 0 {name=l210 lab=AM}
C {lab_pin.sym} 1020 770 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l212 lab=VDD}
T {load diode, wide so that MA4 stays saturated with DUMP at 0.9 V} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MA4 l=1u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=30.4p as=32.8p pd=167.6u ps=184.2u}
C {lab_pin.sym} 1220 830 0 0 {name=l213 lab=DUMP}
C {lab_pin.sym} 1180 800 0 0 {name=l214 lab=AM}
C {lab_pin.sym} 1220 770 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l216 lab=VDD}
T {load mirror} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CD model=cap_cmim w=2.56e-05 l=2.56e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l217 lab=DUMP}
C {lab_pin.sym} 1400 830 0 0 {name=l218 lab=VSS}
T {1 pF absorbs the dump current of a pulse} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MRT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1620 770 0 0 {name=l219 lab=RTAIL}
C {lab_pin.sym} 1580 800 0 0 {name=l220 lab=NBIAS}
C {lab_pin.sym} 1620 830 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l222 lab=VSS}
T {reference amplifier tail 10 uA} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MR1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1820 770 0 0 {name=l223 lab=RG}
C {lab_pin.sym} 1780 800 0 0 {name=l224 lab=VREF}
C {lab_pin.sym} 1820 830 0 0 {name=l225 lab=RTAIL}
C {lab_pin.sym} 1820 800 0 0 {name=l226 lab=VSS}
T {input on VREF, a gate only} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MR2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 770 0 0 {name=l227 lab=RD}
C {lab_pin.sym} 1980 800 0 0 {name=l228 lab=FBK}
C {lab_pin.sym} 2020 830 0 0 {name=l229 lab=RTAIL}
C {lab_pin.sym} 2020 800 0 0 {name=l230 lab=VSS}
T {input on the string tap at the VREF level} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MR3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 830 0 0 {name=l231 lab=RG}
C {lab_pin.sym} 2180 800 0 0 {name=l232 lab=RD}
C {lab_pin.sym} 2220 770 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 2220 800 0 0 {name=l234 lab=VDD}
T {load mirror, output RG} 2240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MR4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1030 0 0 {name=l235 lab=RD}
C {lab_pin.sym} -20 1000 0 0 {name=l236 lab=RD}
C {lab_pin.sym} 20 970 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l238 lab=VDD}
T {load diode} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MRP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 220 1030 0 0 {name=l239 lab=VHI}
C {lab_pin.sym} 180 1000 0 0 {name=l240 lab=RG}
C {lab_pin.sym} 220 970 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l242 lab=VDD}
T {string driver, 10 uA, twice MR4 so RG sits at the diode level} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CC model=cap_cmim w=1.8e-05 l=1.8e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l243 lab=RG}
C {lab_pin.sym} 400 1030 0 0 {name=l244 lab=VHI}
T {0.5 pF Miller capacitor for the string loop} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1000 0 0 {name=RS4 w=1e-06 l=0.0001012 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 970 0 0 {name=l245 lab=VHI}
C {lab_pin.sym} 620 1030 0 0 {name=l246 lab=VPRE}
T {26.3 units: VHI = 1.605 VREF, 0.965 V, since the comparator trips about 40 mV below VHI} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 1000 0 0 {name=RS3 w=1e-06 l=3.85e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 970 0 0 {name=l247 lab=VPRE}
C {lab_pin.sym} 820 1030 0 0 {name=l248 lab=FBK}
T {10 units: VPRE = 1.167 VREF, 0.70 V} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1000 0 0 {name=RS2 w=1e-06 l=3.85e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 970 0 0 {name=l249 lab=FBK}
C {lab_pin.sym} 1020 1030 0 0 {name=l250 lab=VLO}
T {1 unit: feedback tap at VREF} 1060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 1000 0 0 {name=RS1 w=1e-06 l=0.0002271 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 970 0 0 {name=l251 lab=VLO}
C {lab_pin.sym} 1220 1030 0 0 {name=l252 lab=VSS}
T {59 units: VLO = 0.983 VREF, 0.59 V} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1000 0 0 {name=RFL w=1e-06 l=7.7e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 970 0 0 {name=l253 lab=VCTRL}
C {lab_pin.sym} 1420 1030 0 0 {name=l254 lab=VCFL}
T {2 k with CFL filters the 2f ripple before the floor amplifier} 1460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CFL model=cap_cmim w=2e-06 l=2e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l255 lab=VCFL}
C {lab_pin.sym} 1600 1030 0 0 {name=l256 lab=VSS}
T {about 6 fF filter capacitor} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MFT l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=10.92p pd=51.04u ps=63.64u}
C {lab_pin.sym} 1820 970 0 0 {name=l257 lab=FTAIL}
C {lab_pin.sym} 1780 1000 0 0 {name=l258 lab=NBIAS}
C {lab_pin.sym} 1820 1030 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l260 lab=VSS}
T {floor amplifier tail 120 uA} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 970 0 0 {name=l261 lab=FA}
C {lab_pin.sym} 1980 1000 0 0 {name=l262 lab=VCFL}
C {lab_pin.sym} 2020 1030 0 0 {name=l263 lab=FTAIL}
C {lab_pin.sym} 2020 1000 0 0 {name=l264 lab=VSS}
T {input on filtered VCTRL} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 970 0 0 {name=l265 lab=FO}
C {lab_pin.sym} 2180 1000 0 0 {name=l266 lab=VLO}
C {lab_pin.sym} 2220 1030 0 0 {name=l267 lab=FTAIL}
C {lab_pin.sym} 2220 1000 0 0 {name=l268 lab=VSS}
T {input on VLO} 2240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MF3 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1230 0 0 {name=l269 lab=FA}
C {lab_pin.sym} -20 1200 0 0 {name=l270 lab=FA}
C {lab_pin.sym} 20 1170 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l272 lab=VDD}
T {load diode} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MF4 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 220 1230 0 0 {name=l273 lab=FO}
C {lab_pin.sym} 180 1200 0 0 {name=l274 lab=FA}
C {lab_pin.sym} 220 1170 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l276 lab=VDD}
T {load mirror, output FO} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MFS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 1230 0 0 {name=l277 lab=FX}
C {lab_pin.sym} 380 1200 0 0 {name=l278 lab=FO}
C {lab_pin.sym} 420 1170 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l280 lab=VDD}
T {gain stage: FX rises when VCTRL falls below VLO} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MFK l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=5.44p pd=16.76u ps=33.36u}
C {lab_pin.sym} 620 1170 0 0 {name=l281 lab=FX}
C {lab_pin.sym} 580 1200 0 0 {name=l282 lab=NBIAS}
C {lab_pin.sym} 620 1230 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l284 lab=VSS}
T {40 uA pull-down of FX} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MCF l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.04p as=4.24p pd=17.52u ps=26.12u}
C {lab_pin.sym} 820 1170 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l286 lab=FX}
C {lab_pin.sym} 820 1230 0 0 {name=l287 lab=VCTRL}
C {lab_pin.sym} 820 1200 0 0 {name=l288 lab=VSS}
T {floor follower: sources current into VCTRL, off at Vgs below 0} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1200 0 0 {name=RFH w=1e-06 l=7.7e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l289 lab=VCTRL}
C {lab_pin.sym} 1020 1230 0 0 {name=l290 lab=VCFH}
T {2 k with CFH filters the 2f ripple before the ceiling amplifier} 1060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CFH model=cap_cmim w=2e-06 l=2e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l291 lab=VCFH}
C {lab_pin.sym} 1200 1230 0 0 {name=l292 lab=VSS}
T {about 6 fF filter capacitor} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MHT l=1u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=9.12p as=16.32p pd=48.76u ps=97.36u}
C {lab_pin.sym} 1420 1170 0 0 {name=l293 lab=HTAIL}
C {lab_pin.sym} 1380 1200 0 0 {name=l294 lab=NBIAS}
C {lab_pin.sym} 1420 1230 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l296 lab=VSS}
T {ceiling amplifier tail 120 uA} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MHF1 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1620 1170 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l298 lab=VCFH}
C {lab_pin.sym} 1620 1230 0 0 {name=l299 lab=HS1}
C {lab_pin.sym} 1620 1200 0 0 {name=l300 lab=VSS}
T {level shift of filtered VCTRL to the pair's input range} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MHK1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 1820 1170 0 0 {name=l301 lab=HS1}
C {lab_pin.sym} 1780 1200 0 0 {name=l302 lab=NBIAS}
C {lab_pin.sym} 1820 1230 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l304 lab=VSS}
T {level shift sink 20 uA} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MHF2 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 1170 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l306 lab=VHI}
C {lab_pin.sym} 2020 1230 0 0 {name=l307 lab=HS2}
C {lab_pin.sym} 2020 1200 0 0 {name=l308 lab=VSS}
T {matched level shift of VHI} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MHK2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 2220 1170 0 0 {name=l309 lab=HS2}
C {lab_pin.sym} 2180 1200 0 0 {name=l310 lab=NBIAS}
C {lab_pin.sym} 2220 1230 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 2220 1200 0 0 {name=l312 lab=VSS}
T {level shift sink 20 uA} 2240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MH1 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 20 1370 0 0 {name=l313 lab=HA}
C {lab_pin.sym} -20 1400 0 0 {name=l314 lab=HS1}
C {lab_pin.sym} 20 1430 0 0 {name=l315 lab=HTAIL}
C {lab_pin.sym} 20 1400 0 0 {name=l316 lab=VSS}
T {input on shifted VCTRL} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MH2 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 220 1370 0 0 {name=l317 lab=HB}
C {lab_pin.sym} 180 1400 0 0 {name=l318 lab=HS2}
C {lab_pin.sym} 220 1430 0 0 {name=l319 lab=HTAIL}
C {lab_pin.sym} 220 1400 0 0 {name=l320 lab=VSS}
T {input on shifted VHI} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MH3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 1430 0 0 {name=l321 lab=HA}
C {lab_pin.sym} 380 1400 0 0 {name=l322 lab=HA}
C {lab_pin.sym} 420 1370 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 420 1400 0 0 {name=l324 lab=VDD}
T {load diode} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MH4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 620 1430 0 0 {name=l325 lab=HB}
C {lab_pin.sym} 580 1400 0 0 {name=l326 lab=HB}
C {lab_pin.sym} 620 1370 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=l328 lab=VDD}
T {load diode} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MH5 l=0.26u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.612p as=0.612p pd=4.28u ps=4.28u}
C {lab_pin.sym} 820 1430 0 0 {name=l329 lab=HA}
C {lab_pin.sym} 780 1400 0 0 {name=l330 lab=HB}
C {lab_pin.sym} 820 1370 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 820 1400 0 0 {name=l332 lab=VDD}
T {cross-coupled load below the diode size: high gain, no hysteresis} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MH6 l=0.26u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.612p as=0.612p pd=4.28u ps=4.28u}
C {lab_pin.sym} 1020 1430 0 0 {name=l333 lab=HB}
C {lab_pin.sym} 980 1400 0 0 {name=l334 lab=HA}
C {lab_pin.sym} 1020 1370 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l336 lab=VDD}
T {cross-coupled load below the diode size: high gain, no hysteresis} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MHIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 1370 0 0 {name=l337 lab=HSW}
C {lab_pin.sym} 1180 1400 0 0 {name=l338 lab=HA}
C {lab_pin.sym} 1220 1430 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l340 lab=VSS}
T {weak pull-down sets the trip of HSW high} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MHIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1420 1430 0 0 {name=l341 lab=HSW}
C {lab_pin.sym} 1380 1400 0 0 {name=l342 lab=HA}
C {lab_pin.sym} 1420 1370 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 1420 1400 0 0 {name=l344 lab=VDD}
T {inverter, HSW rises when VCTRL passes VHI} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 1370 0 0 {name=l345 lab=VCTRL}
C {lab_pin.sym} 1580 1400 0 0 {name=l346 lab=HSW}
C {lab_pin.sym} 1620 1430 0 0 {name=l347 lab=CN1}
C {lab_pin.sym} 1620 1400 0 0 {name=l348 lab=VSS}
T {ceiling switch to VCTRL} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MCNS l=1u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=18.24p as=21.84p pd=99.04u ps=123.6u}
C {lab_pin.sym} 1820 1370 0 0 {name=l349 lab=CN1}
C {lab_pin.sym} 1780 1400 0 0 {name=l350 lab=NBIAS}
C {lab_pin.sym} 1820 1430 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1820 1400 0 0 {name=l352 lab=VSS}
T {ceiling sink about 240 uA} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MBE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2020 1370 0 0 {name=l353 lab=BTAIL2}
C {lab_pin.sym} 1980 1400 0 0 {name=l354 lab=PRESET}
C {lab_pin.sym} 2020 1430 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 2020 1400 0 0 {name=l356 lab=VSS}
T {preset enable of the buffer tail} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MBT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 2220 1370 0 0 {name=l357 lab=BTAIL}
C {lab_pin.sym} 2180 1400 0 0 {name=l358 lab=NBIAS}
C {lab_pin.sym} 2220 1430 0 0 {name=l359 lab=BTAIL2}
C {lab_pin.sym} 2220 1400 0 0 {name=l360 lab=VSS}
T {preset buffer tail 20 uA} 2240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1570 0 0 {name=l361 lab=BD}
C {lab_pin.sym} -20 1600 0 0 {name=l362 lab=VPRE}
C {lab_pin.sym} 20 1630 0 0 {name=l363 lab=BTAIL}
C {lab_pin.sym} 20 1600 0 0 {name=l364 lab=VSS}
T {input on VPRE} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 220 1570 0 0 {name=l365 lab=VCTRL}
C {lab_pin.sym} 180 1600 0 0 {name=l366 lab=VCTRL}
C {lab_pin.sym} 220 1630 0 0 {name=l367 lab=BTAIL}
C {lab_pin.sym} 220 1600 0 0 {name=l368 lab=VSS}
T {input and output on VCTRL, unity feedback} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 1630 0 0 {name=l369 lab=BD}
C {lab_pin.sym} 380 1600 0 0 {name=l370 lab=BD}
C {lab_pin.sym} 420 1570 0 0 {name=l371 lab=VDD}
C {lab_pin.sym} 420 1600 0 0 {name=l372 lab=VDD}
T {load diode} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MB4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 620 1630 0 0 {name=l373 lab=VCTRL}
C {lab_pin.sym} 580 1600 0 0 {name=l374 lab=BD}
C {lab_pin.sym} 620 1570 0 0 {name=l375 lab=VDD}
C {lab_pin.sym} 620 1600 0 0 {name=l376 lab=VDD}
T {output, sources into VCTRL in preset} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MBX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 1630 0 0 {name=l377 lab=BD}
C {lab_pin.sym} 780 1600 0 0 {name=l378 lab=PRESET}
C {lab_pin.sym} 820 1570 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l380 lab=VDD}
T {holds the buffer output off when PRESET is low} 840 1540 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=Cw1 value=4f}
C {lab_pin.sym} 0 1770 0 0 {name=l381 lab=SU}
C {lab_pin.sym} 0 1830 0 0 {name=l382 lab=VSS}
C {capa.sym} 100 1800 0 0 {name=Cw2 value=4f}
C {lab_pin.sym} 100 1770 0 0 {name=l383 lab=SD}
C {lab_pin.sym} 100 1830 0 0 {name=l384 lab=VSS}
C {capa.sym} 200 1800 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 200 1770 0 0 {name=l385 lab=DUMP}
C {lab_pin.sym} 200 1830 0 0 {name=l386 lab=VSS}
C {capa.sym} 300 1800 0 0 {name=Cw4 value=6f}
C {lab_pin.sym} 300 1770 0 0 {name=l387 lab=UPD}
C {lab_pin.sym} 300 1830 0 0 {name=l388 lab=VSS}
C {capa.sym} 400 1800 0 0 {name=Cw5 value=6f}
C {lab_pin.sym} 400 1770 0 0 {name=l389 lab=UPG}
C {lab_pin.sym} 400 1830 0 0 {name=l390 lab=VSS}
C {capa.sym} 500 1800 0 0 {name=Cw6 value=6f}
C {lab_pin.sym} 500 1770 0 0 {name=l391 lab=DNG}
C {lab_pin.sym} 500 1830 0 0 {name=l392 lab=VSS}
C {capa.sym} 600 1800 0 0 {name=Cw7 value=6f}
C {lab_pin.sym} 600 1770 0 0 {name=l393 lab=DND}
C {lab_pin.sym} 600 1830 0 0 {name=l394 lab=VSS}
C {capa.sym} 700 1800 0 0 {name=Cw8 value=20f}
C {lab_pin.sym} 700 1770 0 0 {name=l395 lab=IB}
C {lab_pin.sym} 700 1830 0 0 {name=l396 lab=VSS}
C {capa.sym} 800 1800 0 0 {name=Cw9 value=20f}
C {lab_pin.sym} 800 1770 0 0 {name=l397 lab=NBIAS}
C {lab_pin.sym} 800 1830 0 0 {name=l398 lab=VSS}
