v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {control-voltage window comparators} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VCTRL}
C {opin.sym} -400 -250 0 0 {name=p6 lab=IN_HI}
C {opin.sym} -400 -220 0 0 {name=p7 lab=IN_LO}
C {opin.sym} -400 -190 0 0 {name=p8 lab=OUT_HI}
C {opin.sym} -400 -160 0 0 {name=p9 lab=OUT_LO}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XENB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ENB}
T {EN inverted for bias and outputs} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=RBT}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=VDD}
T {bias on with EN} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RB w=0.5e-6 l=43.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=RBT}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=NB}
T {140k, about 5 uA into the diode} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
T {bias diode, long L for matched tails} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
T {tails off with EN low} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MAT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=ATAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
T {amplifier tail 5 uA} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MA1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 lab=AD}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=T60}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=ATAIL}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=VSS}
T {input, ladder tap at VREF} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MA2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 2820 30 0 0 {name=l27 lab=ATAIL}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=VSS}
T {input, VREF (gate only, no load on it)} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MAL1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3220 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l30 lab=AD}
C {lab_pin.sym} 3220 30 0 0 {name=l31 lab=AD}
C {lab_pin.sym} 3220 0 0 0 {name=l32 lab=VDD}
T {load diode} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MAL2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 3620 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l34 lab=AD}
C {lab_pin.sym} 3620 30 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 3620 0 0 0 {name=l36 lab=VDD}
T {load mirror} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MDRV l=2u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.22p as=2.18p pd=7.16u ps=14.2u}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=T90}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=VDD}
T {ladder driver, 4 uA at the loads' current density, so PG sits at AD} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=VDD}
T {driver off with EN low} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 800 330 0 0 {name=l46 lab=CZ}
T {0.95 pF Miller, dominant pole at PG} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=RZ w=0.5e-6 l=12.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l47 lab=CZ}
C {lab_pin.sym} 1200 330 0 0 {name=l48 lab=T90}
T {40k nulling resistor: the zero moves to the left half-plane, 105 deg margin} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RL1 w=0.5e-6 l=7.62e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l49 lab=T90}
C {lab_pin.sym} 1600 330 0 0 {name=l50 lab=T80}
T {25k, 0.90 to 0.80 V} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RL2 w=0.5e-6 l=12.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l51 lab=T80}
C {lab_pin.sym} 2000 330 0 0 {name=l52 lab=T64}
T {40k, 0.80 to 0.64 V} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 300 0 0 {name=RL3 w=0.5e-6 l=2.99e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l53 lab=T64}
C {lab_pin.sym} 2400 330 0 0 {name=l54 lab=T60}
T {10k, 0.64 to 0.60 V} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 300 0 0 {name=RL4 w=0.5e-6 l=46.23e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l55 lab=T60}
C {lab_pin.sym} 2800 330 0 0 {name=l56 lab=VSS}
T {150k, 0.60 V to VSS, so the ladder sits at 1.5 VREF} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 300 0 0 {name=RF w=0.5e-6 l=154.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} 3200 330 0 0 {name=l58 lab=VF}
T {500k: about 150 ns with CF and the gates, and VCTRL sees under 0.15 pF through it} 3240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 300 0 0 {name=CF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l59 lab=VF}
C {lab_pin.sym} 3600 330 0 0 {name=l60 lab=VSS}
T {0.1 pF, 2f ripple down to about 10 uV} 3640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MOHT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=OHS}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VSS}
T {tail 2.5 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MOHA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 420 570 0 0 {name=l65 lab=OHD}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=VF}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=OHS}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=VSS}
T {input VF, 1.2 mV sigma} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MOHB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 820 570 0 0 {name=l69 lab=OHO}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=T90}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=OHS}
C {lab_pin.sym} 820 600 0 0 {name=l72 lab=VSS}
T {input T90} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MOHL1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=OHD}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=OHD}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=VDD}
T {load diode} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MOHL2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l78 lab=OHD}
C {lab_pin.sym} 1620 630 0 0 {name=l79 lab=OHO}
C {lab_pin.sym} 1620 600 0 0 {name=l80 lab=VDD}
T {load mirror} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MOHZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 570 0 0 {name=l81 lab=OHO}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 2020 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l84 lab=VSS}
T {holds the output low with EN low} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MOHP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2420 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l86 lab=OHO}
C {lab_pin.sym} 2420 630 0 0 {name=l87 lab=OHQ}
C {lab_pin.sym} 2420 600 0 0 {name=l88 lab=VDD}
T {second stage, twice the load} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MOHN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2820 570 0 0 {name=l89 lab=OHQ}
C {lab_pin.sym} 2780 600 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 2820 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l92 lab=VSS}
T {second stage sink 2.5 uA, trips at zero offset} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 600 0 0 {name=XOHG VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 580 0 0 {name=l93 lab=OHQ}
C {lab_pin.sym} 3140 620 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 3260 600 0 0 {name=l95 lab=OUT_HI}
T {OUT_HI, low with EN low} 3240 540 0 0 0.2 0.2 {}
C {capa.sym} 3600 600 0 0 {name=CwOH value=1f}
C {lab_pin.sym} 3600 570 0 0 {name=l96 lab=OHO}
C {lab_pin.sym} 3600 630 0 0 {name=l97 lab=VSS}
T {5 um to the inverter} 3640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MIHT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 870 0 0 {name=l98 lab=IHS}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 20 930 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l101 lab=VSS}
T {tail 2.5 uA} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MIHA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 420 870 0 0 {name=l102 lab=IHD}
C {lab_pin.sym} 380 900 0 0 {name=l103 lab=VF}
C {lab_pin.sym} 420 930 0 0 {name=l104 lab=IHS}
C {lab_pin.sym} 420 900 0 0 {name=l105 lab=VSS}
T {input VF, 1.2 mV sigma} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MIHB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 820 870 0 0 {name=l106 lab=IHO}
C {lab_pin.sym} 780 900 0 0 {name=l107 lab=T80}
C {lab_pin.sym} 820 930 0 0 {name=l108 lab=IHS}
C {lab_pin.sym} 820 900 0 0 {name=l109 lab=VSS}
T {input T80} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MIHL1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 870 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l111 lab=IHD}
C {lab_pin.sym} 1220 930 0 0 {name=l112 lab=IHD}
C {lab_pin.sym} 1220 900 0 0 {name=l113 lab=VDD}
T {load diode} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MIHL2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 870 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l115 lab=IHD}
C {lab_pin.sym} 1620 930 0 0 {name=l116 lab=IHO}
C {lab_pin.sym} 1620 900 0 0 {name=l117 lab=VDD}
T {load mirror} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MIHZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 870 0 0 {name=l118 lab=IHO}
C {lab_pin.sym} 1980 900 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 2020 930 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l121 lab=VSS}
T {holds the output low with EN low} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MIHP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2420 870 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l123 lab=IHO}
C {lab_pin.sym} 2420 930 0 0 {name=l124 lab=IHQ}
C {lab_pin.sym} 2420 900 0 0 {name=l125 lab=VDD}
T {second stage, twice the load} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MIHN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2820 870 0 0 {name=l126 lab=IHQ}
C {lab_pin.sym} 2780 900 0 0 {name=l127 lab=NB}
C {lab_pin.sym} 2820 930 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l129 lab=VSS}
T {second stage sink 2.5 uA, trips at zero offset} 2840 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 900 0 0 {name=XIHG VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 880 0 0 {name=l130 lab=IHQ}
C {lab_pin.sym} 3140 920 0 0 {name=l131 lab=ENB}
C {lab_pin.sym} 3260 900 0 0 {name=l132 lab=IN_HI}
T {IN_HI, low with EN low} 3240 840 0 0 0.2 0.2 {}
C {capa.sym} 3600 900 0 0 {name=CwIH value=1f}
C {lab_pin.sym} 3600 870 0 0 {name=l133 lab=IHO}
C {lab_pin.sym} 3600 930 0 0 {name=l134 lab=VSS}
T {5 um to the inverter} 3640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MILT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 1170 0 0 {name=l135 lab=ILS}
C {lab_pin.sym} -20 1200 0 0 {name=l136 lab=NB}
C {lab_pin.sym} 20 1230 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l138 lab=VSS}
T {tail 2.5 uA} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MILA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 420 1170 0 0 {name=l139 lab=ILD}
C {lab_pin.sym} 380 1200 0 0 {name=l140 lab=T64}
C {lab_pin.sym} 420 1230 0 0 {name=l141 lab=ILS}
C {lab_pin.sym} 420 1200 0 0 {name=l142 lab=VSS}
T {input T64, 1.2 mV sigma} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MILB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 820 1170 0 0 {name=l143 lab=ILO}
C {lab_pin.sym} 780 1200 0 0 {name=l144 lab=VF}
C {lab_pin.sym} 820 1230 0 0 {name=l145 lab=ILS}
C {lab_pin.sym} 820 1200 0 0 {name=l146 lab=VSS}
T {input VF} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MILL1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 1170 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l148 lab=ILD}
C {lab_pin.sym} 1220 1230 0 0 {name=l149 lab=ILD}
C {lab_pin.sym} 1220 1200 0 0 {name=l150 lab=VDD}
T {load diode} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MILL2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 1170 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l152 lab=ILD}
C {lab_pin.sym} 1620 1230 0 0 {name=l153 lab=ILO}
C {lab_pin.sym} 1620 1200 0 0 {name=l154 lab=VDD}
T {load mirror} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MILZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 1170 0 0 {name=l155 lab=ILO}
C {lab_pin.sym} 1980 1200 0 0 {name=l156 lab=ENB}
C {lab_pin.sym} 2020 1230 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l158 lab=VSS}
T {holds the output low with EN low} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MILP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2420 1170 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2380 1200 0 0 {name=l160 lab=ILO}
C {lab_pin.sym} 2420 1230 0 0 {name=l161 lab=ILQ}
C {lab_pin.sym} 2420 1200 0 0 {name=l162 lab=VDD}
T {second stage, twice the load} 2440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MILN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2820 1170 0 0 {name=l163 lab=ILQ}
C {lab_pin.sym} 2780 1200 0 0 {name=l164 lab=NB}
C {lab_pin.sym} 2820 1230 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l166 lab=VSS}
T {second stage sink 2.5 uA, trips at zero offset} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 1200 0 0 {name=XILG VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 1180 0 0 {name=l167 lab=ILQ}
C {lab_pin.sym} 3140 1220 0 0 {name=l168 lab=ENB}
C {lab_pin.sym} 3260 1200 0 0 {name=l169 lab=IN_LO}
T {IN_LO, low with EN low} 3240 1140 0 0 0.2 0.2 {}
C {capa.sym} 3600 1200 0 0 {name=CwIL value=1f}
C {lab_pin.sym} 3600 1170 0 0 {name=l170 lab=ILO}
C {lab_pin.sym} 3600 1230 0 0 {name=l171 lab=VSS}
T {5 um to the inverter} 3640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MOLT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 1470 0 0 {name=l172 lab=OLS}
C {lab_pin.sym} -20 1500 0 0 {name=l173 lab=NB}
C {lab_pin.sym} 20 1530 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l175 lab=VSS}
T {tail 2.5 uA} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MOLA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 420 1470 0 0 {name=l176 lab=OLD}
C {lab_pin.sym} 380 1500 0 0 {name=l177 lab=T60}
C {lab_pin.sym} 420 1530 0 0 {name=l178 lab=OLS}
C {lab_pin.sym} 420 1500 0 0 {name=l179 lab=VSS}
T {input T60, 1.2 mV sigma} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MOLB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.52p as=2.72p pd=8.76u ps=17.4u}
C {lab_pin.sym} 820 1470 0 0 {name=l180 lab=OLO}
C {lab_pin.sym} 780 1500 0 0 {name=l181 lab=VF}
C {lab_pin.sym} 820 1530 0 0 {name=l182 lab=OLS}
C {lab_pin.sym} 820 1500 0 0 {name=l183 lab=VSS}
T {input VF} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MOLL1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 1470 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l185 lab=OLD}
C {lab_pin.sym} 1220 1530 0 0 {name=l186 lab=OLD}
C {lab_pin.sym} 1220 1500 0 0 {name=l187 lab=VDD}
T {load diode} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MOLL2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 1470 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l189 lab=OLD}
C {lab_pin.sym} 1620 1530 0 0 {name=l190 lab=OLO}
C {lab_pin.sym} 1620 1500 0 0 {name=l191 lab=VDD}
T {load mirror} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MOLZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 1470 0 0 {name=l192 lab=OLO}
C {lab_pin.sym} 1980 1500 0 0 {name=l193 lab=ENB}
C {lab_pin.sym} 2020 1530 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=l195 lab=VSS}
T {holds the output low with EN low} 2040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MOLP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2420 1470 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 2380 1500 0 0 {name=l197 lab=OLO}
C {lab_pin.sym} 2420 1530 0 0 {name=l198 lab=OLQ}
C {lab_pin.sym} 2420 1500 0 0 {name=l199 lab=VDD}
T {second stage, twice the load} 2440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MOLN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2820 1470 0 0 {name=l200 lab=OLQ}
C {lab_pin.sym} 2780 1500 0 0 {name=l201 lab=NB}
C {lab_pin.sym} 2820 1530 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l203 lab=VSS}
T {second stage sink 2.5 uA, trips at zero offset} 2840 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 1500 0 0 {name=XOLG VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 1480 0 0 {name=l204 lab=OLQ}
C {lab_pin.sym} 3140 1520 0 0 {name=l205 lab=ENB}
C {lab_pin.sym} 3260 1500 0 0 {name=l206 lab=OUT_LO}
T {OUT_LO, low with EN low} 3240 1440 0 0 0.2 0.2 {}
C {capa.sym} 3600 1500 0 0 {name=CwOL value=1f}
C {lab_pin.sym} 3600 1470 0 0 {name=l207 lab=OLO}
C {lab_pin.sym} 3600 1530 0 0 {name=l208 lab=VSS}
T {5 um to the inverter} 3640 1440 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CwVF value=8f}
C {lab_pin.sym} 0 1770 0 0 {name=l209 lab=VF}
C {lab_pin.sym} 0 1830 0 0 {name=l210 lab=VSS}
T {40 um to four inputs} 40 1740 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=CwT90 value=6f}
C {lab_pin.sym} 400 1770 0 0 {name=l211 lab=T90}
C {lab_pin.sym} 400 1830 0 0 {name=l212 lab=VSS}
T {30 um tap route} 440 1740 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=CwT80 value=6f}
C {lab_pin.sym} 800 1770 0 0 {name=l213 lab=T80}
C {lab_pin.sym} 800 1830 0 0 {name=l214 lab=VSS}
T {30 um tap route} 840 1740 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=CwT64 value=6f}
C {lab_pin.sym} 1200 1770 0 0 {name=l215 lab=T64}
C {lab_pin.sym} 1200 1830 0 0 {name=l216 lab=VSS}
T {30 um tap route} 1240 1740 0 0 0.2 0.2 {}
C {capa.sym} 1600 1800 0 0 {name=CwT60 value=6f}
C {lab_pin.sym} 1600 1770 0 0 {name=l217 lab=T60}
C {lab_pin.sym} 1600 1830 0 0 {name=l218 lab=VSS}
T {30 um tap route} 1640 1740 0 0 0.2 0.2 {}
