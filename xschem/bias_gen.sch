v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bandgap VREF, V/R bias, five 20 uA sinks and a 22 uA sink for the divider} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -310 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 -280 0 0 {name=p5 lab=IB0}
C {opin.sym} -400 -250 0 0 {name=p6 lab=IB1}
C {opin.sym} -400 -220 0 0 {name=p7 lab=IB2}
C {opin.sym} -400 -190 0 0 {name=p8 lab=IB3}
C {opin.sym} -400 -160 0 0 {name=p9 lab=IB4}
C {opin.sym} -400 -130 0 0 {name=p10 lab=IB5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBA l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=QA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PGB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bandgap mirror, long L against VDD} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MBB l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PGB}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {as MBA} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MBR l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PGB}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {output branch into R3} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=QA}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=QA}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {unit HBT diode. Self-heating is off: it is microwatts, and its thermal node stops the operating point at 125 C} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=QE}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=QE}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {8 x Q1 for dVbe} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R1 w=0.5e-6 l=8.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=QE}
T {PTAT, 24k} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=R2A w=0.5e-6 l=50.74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=QA}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=VSS}
T {CTAT, 150k} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=R2B w=0.5e-6 l=50.74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 2800 30 0 0 {name=l26 lab=VSS}
T {as R2A} 2840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 0 0 0 {name=R3A w=0.5e-6 l=14.48e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 3200 30 0 0 {name=l28 lab=VH}
T {VREF load, two halves of 42.8k} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=R3B w=0.5e-6 l=14.48e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l29 lab=VH}
C {lab_pin.sym} 3600 30 0 0 {name=l30 lab=VSS}
T {VH = VREF/2 for the current loop} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=CR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 4000 30 0 0 {name=l32 lab=VSS}
T {0.6 pF, holds VREF against gate kickback} 4040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MIA l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=4.68u ps=9.36u}
C {lab_pin.sym} 4420 -30 0 0 {name=l33 lab=PGB}
C {lab_pin.sym} 4380 0 0 0 {name=l34 lab=QA}
C {lab_pin.sym} 4420 30 0 0 {name=l35 lab=TB}
C {lab_pin.sym} 4420 0 0 0 {name=l36 lab=VSS}
T {input, output side} 4440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=4.68u ps=9.36u}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=DB}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=TB}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=VSS}
T {input, diode side} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 330 0 0 {name=l41 lab=PGB}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=VDD}
T {load mirror} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=DB}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 820 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=VDD}
T {load diode} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=TB}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=NT}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VSS}
T {amplifier tail} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=RT}
C {lab_pin.sym} 1580 300 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l56 lab=VDD}
T {tail bias on with EN} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RTB w=0.5e-6 l=101.47e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l57 lab=RT}
C {lab_pin.sym} 2000 330 0 0 {name=l58 lab=NT}
T {300k: tail bias off VDD, kept out of the loop to avoid a latch state} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2420 270 0 0 {name=l59 lab=NT}
C {lab_pin.sym} 2380 300 0 0 {name=l60 lab=NT}
C {lab_pin.sym} 2420 330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l62 lab=VSS}
T {tail bias diode} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2800 330 0 0 {name=l64 lab=PGB}
T {0.5 pF, dominant pole} 2840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=MPR l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 3220 330 0 0 {name=l65 lab=VR}
C {lab_pin.sym} 3180 300 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 3220 270 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 3220 300 0 0 {name=l68 lab=VDD}
T {20 uA into RB, long L} 3240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=RB w=1e-6 l=59.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 270 0 0 {name=l69 lab=VR}
C {lab_pin.sym} 3600 330 0 0 {name=l70 lab=VSS}
T {15.3k, the width of loop R1} 3640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 300 0 0 {name=MPT l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.36p as=2.72p pd=4.68u ps=9.36u}
C {lab_pin.sym} 4020 330 0 0 {name=l71 lab=TAIL}
C {lab_pin.sym} 3980 300 0 0 {name=l72 lab=PG}
C {lab_pin.sym} 4020 270 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 4020 300 0 0 {name=l74 lab=VDD}
T {amplifier tail 10 uA} 4040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 300 0 0 {name=MP1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=1.36p pd=2.68u ps=5.36u}
C {lab_pin.sym} 4420 330 0 0 {name=l75 lab=OA}
C {lab_pin.sym} 4380 300 0 0 {name=l76 lab=VR}
C {lab_pin.sym} 4420 270 0 0 {name=l77 lab=TAIL}
C {lab_pin.sym} 4420 300 0 0 {name=l78 lab=VDD}
T {input, non-inverting} 4440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=1.36p pd=2.68u ps=5.36u}
C {lab_pin.sym} 20 630 0 0 {name=l79 lab=PG}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=VH}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=TAIL}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=VDD}
T {input, inverting} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 570 0 0 {name=l83 lab=OA}
C {lab_pin.sym} 380 600 0 0 {name=l84 lab=OA}
C {lab_pin.sym} 420 630 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l86 lab=VSS}
T {load diode} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 570 0 0 {name=l87 lab=PG}
C {lab_pin.sym} 780 600 0 0 {name=l88 lab=OA}
C {lab_pin.sym} 820 630 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l90 lab=VSS}
T {load mirror} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1200 630 0 0 {name=l92 lab=PG}
T {0.5 pF, dominant pole} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPC l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 1620 630 0 0 {name=l93 lab=NB}
C {lab_pin.sym} 1580 600 0 0 {name=l94 lab=PG}
C {lab_pin.sym} 1620 570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l96 lab=VDD}
T {copy into NMOS diode} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNDC l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 2020 570 0 0 {name=l97 lab=NB}
C {lab_pin.sym} 1980 600 0 0 {name=l98 lab=NC}
C {lab_pin.sym} 2020 630 0 0 {name=l99 lab=NS}
C {lab_pin.sym} 2020 600 0 0 {name=l100 lab=VSS}
T {reference cascode} 2040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MND l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 2420 570 0 0 {name=l101 lab=NS}
C {lab_pin.sym} 2380 600 0 0 {name=l102 lab=NB}
C {lab_pin.sym} 2420 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l104 lab=VSS}
T {reference sink, same Vds as outputs} 2440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPK l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 2820 630 0 0 {name=l105 lab=NC}
C {lab_pin.sym} 2780 600 0 0 {name=l106 lab=PG}
C {lab_pin.sym} 2820 570 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2820 600 0 0 {name=l108 lab=VDD}
T {cascode bias current} 2840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MNK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 3220 570 0 0 {name=l109 lab=NC}
C {lab_pin.sym} 3180 600 0 0 {name=l110 lab=NC}
C {lab_pin.sym} 3220 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3220 600 0 0 {name=l112 lab=VSS}
T {cascode gate, W/L an eighth} 3240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MC0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 3620 570 0 0 {name=l113 lab=IB0}
C {lab_pin.sym} 3580 600 0 0 {name=l114 lab=NC}
C {lab_pin.sym} 3620 630 0 0 {name=l115 lab=S0}
C {lab_pin.sym} 3620 600 0 0 {name=l116 lab=VSS}
T {IB0 cascode} 3640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MO0 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 4020 570 0 0 {name=l117 lab=S0}
C {lab_pin.sym} 3980 600 0 0 {name=l118 lab=NB}
C {lab_pin.sym} 4020 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 4020 600 0 0 {name=l120 lab=VSS}
T {IB0 sink 20 uA} 4040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=MC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 4420 570 0 0 {name=l121 lab=IB1}
C {lab_pin.sym} 4380 600 0 0 {name=l122 lab=NC}
C {lab_pin.sym} 4420 630 0 0 {name=l123 lab=S1}
C {lab_pin.sym} 4420 600 0 0 {name=l124 lab=VSS}
T {IB1 cascode} 4440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MO1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 20 870 0 0 {name=l125 lab=S1}
C {lab_pin.sym} -20 900 0 0 {name=l126 lab=NB}
C {lab_pin.sym} 20 930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l128 lab=VSS}
T {IB1 sink 20 uA} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MC2 l=0.5u w=17.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.992p as=4.488p pd=10.16u ps=15.24u}
C {lab_pin.sym} 420 870 0 0 {name=l129 lab=IB2}
C {lab_pin.sym} 380 900 0 0 {name=l130 lab=NC}
C {lab_pin.sym} 420 930 0 0 {name=l131 lab=S2}
C {lab_pin.sym} 420 900 0 0 {name=l132 lab=VSS}
T {IB2 cascode, scaled with its sink} 440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MO2 l=2u w=17.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.992p as=4.488p pd=10.16u ps=15.24u}
C {lab_pin.sym} 820 870 0 0 {name=l133 lab=S2}
C {lab_pin.sym} 780 900 0 0 {name=l134 lab=NB}
C {lab_pin.sym} 820 930 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l136 lab=VSS}
T {IB2 sink 22 uA: the divider's route drivers keep 0.5 V p-p at ss_hot behind lossy lane pins} 840 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MC3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 1220 870 0 0 {name=l137 lab=IB3}
C {lab_pin.sym} 1180 900 0 0 {name=l138 lab=NC}
C {lab_pin.sym} 1220 930 0 0 {name=l139 lab=S3}
C {lab_pin.sym} 1220 900 0 0 {name=l140 lab=VSS}
T {IB3 cascode} 1240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MO3 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 1620 870 0 0 {name=l141 lab=S3}
C {lab_pin.sym} 1580 900 0 0 {name=l142 lab=NB}
C {lab_pin.sym} 1620 930 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l144 lab=VSS}
T {IB3 sink 20 uA} 1640 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MC4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 2020 870 0 0 {name=l145 lab=IB4}
C {lab_pin.sym} 1980 900 0 0 {name=l146 lab=NC}
C {lab_pin.sym} 2020 930 0 0 {name=l147 lab=S4}
C {lab_pin.sym} 2020 900 0 0 {name=l148 lab=VSS}
T {IB4 cascode} 2040 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MO4 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 2420 870 0 0 {name=l149 lab=S4}
C {lab_pin.sym} 2380 900 0 0 {name=l150 lab=NB}
C {lab_pin.sym} 2420 930 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l152 lab=VSS}
T {IB4 sink 20 uA} 2440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MC5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 2820 870 0 0 {name=l153 lab=IB5}
C {lab_pin.sym} 2780 900 0 0 {name=l154 lab=NC}
C {lab_pin.sym} 2820 930 0 0 {name=l155 lab=S5}
C {lab_pin.sym} 2820 900 0 0 {name=l156 lab=VSS}
T {IB5 cascode} 2840 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MO5 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.72p as=4.08p pd=9.36u ps=14.04u}
C {lab_pin.sym} 3220 870 0 0 {name=l157 lab=S5}
C {lab_pin.sym} 3180 900 0 0 {name=l158 lab=NB}
C {lab_pin.sym} 3220 930 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3220 900 0 0 {name=l160 lab=VSS}
T {IB5 sink 20 uA} 3240 890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 900 0 0 {name=XINV VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 900 0 0 {name=l161 lab=EN}
C {lab_pin.sym} 3640 900 0 0 {name=l162 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 900 0 0 {name=MSP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.051p as=0.051p pd=0.98u ps=0.98u}
C {lab_pin.sym} 4020 930 0 0 {name=l163 lab=X}
C {lab_pin.sym} 3980 900 0 0 {name=l164 lab=ENB}
C {lab_pin.sym} 4020 870 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 4020 900 0 0 {name=l166 lab=VDD}
T {weak pull-up, about 1 uA} 4040 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 900 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 4420 870 0 0 {name=l167 lab=X}
C {lab_pin.sym} 4380 900 0 0 {name=l168 lab=NB}
C {lab_pin.sym} 4420 930 0 0 {name=l169 lab=XS}
C {lab_pin.sym} 4420 900 0 0 {name=l170 lab=VSS}
T {releases start-up once both loops run} 4440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 1170 0 0 {name=l171 lab=XS}
C {lab_pin.sym} -20 1200 0 0 {name=l172 lab=QA}
C {lab_pin.sym} 20 1230 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l174 lab=VSS}
T {and once the bandgap runs} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 1170 0 0 {name=l175 lab=X}
C {lab_pin.sym} 380 1200 0 0 {name=l176 lab=ENB}
C {lab_pin.sym} 420 1230 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l178 lab=VSS}
T {start-up off when EN low} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 1170 0 0 {name=l179 lab=PG}
C {lab_pin.sym} 780 1200 0 0 {name=l180 lab=X}
C {lab_pin.sym} 820 1230 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l182 lab=VSS}
T {start-up kick on PG} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSUB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 1170 0 0 {name=l183 lab=PGB}
C {lab_pin.sym} 1180 1200 0 0 {name=l184 lab=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l186 lab=VSS}
T {start-up kick on PGB} 1240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1620 1230 0 0 {name=l187 lab=PG}
C {lab_pin.sym} 1580 1200 0 0 {name=l188 lab=EN}
C {lab_pin.sym} 1620 1170 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l190 lab=VDD}
T {off: PG to VDD} 1640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MEPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 1230 0 0 {name=l191 lab=PGB}
C {lab_pin.sym} 1980 1200 0 0 {name=l192 lab=EN}
C {lab_pin.sym} 2020 1170 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l194 lab=VDD}
T {off: PGB to VDD} 2040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2420 1170 0 0 {name=l195 lab=NB}
C {lab_pin.sym} 2380 1200 0 0 {name=l196 lab=ENB}
C {lab_pin.sym} 2420 1230 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l198 lab=VSS}
T {off: NB to VSS} 2440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MEC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2820 1170 0 0 {name=l199 lab=NC}
C {lab_pin.sym} 2780 1200 0 0 {name=l200 lab=ENB}
C {lab_pin.sym} 2820 1230 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l202 lab=VSS}
T {off: NC to VSS} 2840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=MENT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3220 1170 0 0 {name=l203 lab=NT}
C {lab_pin.sym} 3180 1200 0 0 {name=l204 lab=ENB}
C {lab_pin.sym} 3220 1230 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 3220 1200 0 0 {name=l206 lab=VSS}
T {off: NT to VSS} 3240 1190 0 0 0.2 0.2 {}
C {capa.sym} 3600 1200 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 3600 1170 0 0 {name=l207 lab=PG}
C {lab_pin.sym} 3600 1230 0 0 {name=l208 lab=VSS}
C {capa.sym} 4000 1200 0 0 {name=Cw2 value=60f m=1}
C {lab_pin.sym} 4000 1170 0 0 {name=l209 lab=NB}
C {lab_pin.sym} 4000 1230 0 0 {name=l210 lab=VSS}
C {capa.sym} 4400 1200 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 4400 1170 0 0 {name=l211 lab=VR}
C {lab_pin.sym} 4400 1230 0 0 {name=l212 lab=VSS}
C {capa.sym} 0 1500 0 0 {name=Cw4 value=10f m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l213 lab=PGB}
C {lab_pin.sym} 0 1530 0 0 {name=l214 lab=VSS}
C {capa.sym} 400 1500 0 0 {name=Cw5 value=20f m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l215 lab=VREF}
C {lab_pin.sym} 400 1530 0 0 {name=l216 lab=VSS}
T {VREF to cp and vctrl_win, 100 um} 440 1490 0 0 0.2 0.2 {}
