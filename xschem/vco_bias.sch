v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VCO tail bias and CS limiter} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 -250 0 0 {name=p6 lab=TAILG}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=CS}
C {opin.sym} -400 -190 0 0 {name=p8 lab=CSREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {replica tail finger: takes IB, the core tail copies it} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=TAILG}
T {5k with the tail gate: filters IB noise} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=TAILG}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VDD}
T {EN low: tail off} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=CSREF}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=TAILG}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VDD}
T {replica CS current, 20 uA} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.544p as=0.544p pd=3.88u ps=3.88u}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=CSREF}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=CSREF}
T {replica pair device at the core's current density, body on its own source} 1640 -10 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cw1 value=40f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=TAILG}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=VSS}
T {TAILG to the core tail, 200 um} 2040 -10 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 lab=CSREF}
C {lab_pin.sym} 2400 30 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l23 lab=CS}
C {lab_pin.sym} 2800 30 0 0 {name=l24 lab=CSD}
T {CS divider: CSD = VREF at the CS limit} 2840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l25 lab=CSD}
C {lab_pin.sym} 3200 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l27 lab=CSD}
C {lab_pin.sym} 3600 30 0 0 {name=l28 lab=VSS}
T {filters the 2f ripple off CSD} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 4020 -30 0 0 {name=l29 lab=LD}
C {lab_pin.sym} 3980 0 0 0 {name=l30 lab=CSD}
C {lab_pin.sym} 4020 30 0 0 {name=l31 lab=LT}
C {lab_pin.sym} 4020 0 0 0 {name=l32 lab=VSS}
T {limiter pair, CS side} 4040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 4420 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 4380 0 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 4420 30 0 0 {name=l35 lab=LT}
C {lab_pin.sym} 4420 0 0 0 {name=l36 lab=VSS}
T {limiter pair, VREF side} 4440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=LT}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=VSS}
T {limiter tail} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 330 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=TAILG}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=VDD}
T {limiter bias} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=LD}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=LD}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=TAILG}
C {lab_pin.sym} 1580 300 0 0 {name=l54 lab=LD}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l56 lab=VDD}
T {feeds TAILG, so the limiter can only lower the tail current} 1640 290 0 0 0.2 0.2 {}
