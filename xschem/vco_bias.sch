v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VCO bias and CS servo} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IB}
C {opin.sym} -400 -280 0 0 {name=p5 lab=TAILG}
C {opin.sym} -400 -250 0 0 {name=p6 lab=CSREF}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=WELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CSREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TAILG}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {replica tail: 1/48 of the core tail} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.816p as=0.816p pd=5.48u ps=5.48u}
C {lab_pin.sym} 20 330 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=CSREF}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=WELL}
T {replica pair: its current at CSREF sets the core tail, gate and drain at the coil DC level} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1e-6 l=77.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VREF}
T {VREF = 2/3 VDD, 20 uA} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R2 w=1e-6 l=77.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 400 330 0 0 {name=l12 lab=VMID}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R3 w=1e-6 l=77.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l13 lab=VMID}
C {lab_pin.sym} 400 630 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VDD}
T {takes the 20 uA that bias_gen sinks} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 330 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=VDD}
T {10 uA to the NMOS bias} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 570 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 780 600 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 820 630 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l27 lab=TL}
C {lab_pin.sym} 1180 600 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 1220 630 0 0 {name=l29 lab=NE1}
C {lab_pin.sym} 1220 600 0 0 {name=l30 lab=VSS}
T {OTA tail 10 uA} 1260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 870 0 0 {name=l31 lab=NE1}
C {lab_pin.sym} 1180 900 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1220 930 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l34 lab=VSS}
T {off when EN is low} 1260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l36 lab=CSREF}
C {lab_pin.sym} 1220 30 0 0 {name=l37 lab=TL}
C {lab_pin.sym} 1220 0 0 0 {name=l38 lab=VSS}
T {CSREF input on the diode side} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 -30 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=VREF}
C {lab_pin.sym} 1620 30 0 0 {name=l41 lab=TL}
C {lab_pin.sym} 1620 0 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 -270 0 0 {name=l43 lab=X1}
C {lab_pin.sym} 1180 -300 0 0 {name=l44 lab=X1}
C {lab_pin.sym} 1220 -330 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 -270 0 0 {name=l47 lab=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l48 lab=X1}
C {lab_pin.sym} 1620 -330 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1620 -300 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C1 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l51 lab=X}
C {lab_pin.sym} 1800 330 0 0 {name=l52 lab=VSS}
T {1 pF, dominant pole of the servo} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=3.8p as=5.3p pd=21.52u ps=32.12u}
C {lab_pin.sym} 2220 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l54 lab=X}
C {lab_pin.sym} 2220 30 0 0 {name=l55 lab=TAILG}
C {lab_pin.sym} 2220 0 0 0 {name=l56 lab=VSS}
T {follower: TAILG sits below the OTA range} 2260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 2220 270 0 0 {name=l57 lab=TAILG}
C {lab_pin.sym} 2180 300 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 2220 330 0 0 {name=l59 lab=NE2}
C {lab_pin.sym} 2220 300 0 0 {name=l60 lab=VSS}
T {follower sink 40 uA} 2260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2220 570 0 0 {name=l61 lab=NE2}
C {lab_pin.sym} 2180 600 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 2220 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2220 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2620 30 0 0 {name=l65 lab=TAILG}
C {lab_pin.sym} 2580 0 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 2620 -30 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2620 0 0 0 {name=l68 lab=VDD}
T {EN low: tail off} 2660 -10 0 0 0.2 0.2 {}
C {capa.sym} 2600 300 0 0 {name=Cw1 value=40f m=1}
C {lab_pin.sym} 2600 270 0 0 {name=l69 lab=TAILG}
C {lab_pin.sym} 2600 330 0 0 {name=l70 lab=VSS}
T {TAILG to the core tail, 200 um} 2640 290 0 0 0.2 0.2 {}
C {capa.sym} 2800 300 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l71 lab=CSREF}
C {lab_pin.sym} 2800 330 0 0 {name=l72 lab=VSS}
