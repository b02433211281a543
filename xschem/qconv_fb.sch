v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter for the divide-by-16: a mirror-loaded pair into one output chain} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=O}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
T {60 fF, as in the lane converter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GN}
T {as C1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RG1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=GP}
T {5 kohm, settles the gates in 1 ns} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RG2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=GN}
T {as RG1} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RB w=0.5e-6 l=78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 0 280 0 0 {name=l10 lab=VB}
T {sets VB near 0.9 V with 7 uA} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MR l=0.2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.085p as=0.085p pd=1.18u ps=1.18u}
C {lab_pin.sym} 420 220 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 380 250 0 0 {name=l12 lab=VB}
C {lab_pin.sym} 420 280 0 1 {name=l13 lab=SR}
C {lab_pin.sym} 420 250 0 1 {name=l14 lab=VSS}
T {pair replica at 1/20 of its width} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=RR w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l15 lab=SR}
C {lab_pin.sym} 800 280 0 0 {name=l16 lab=VSS}
T {about 52 times RT} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.95p as=1.7p pd=5.76u ps=11.36u}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=D1}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=S}
C {lab_pin.sym} 20 500 0 1 {name=l26 lab=VSS}
T {5/0.2 um: sets the pin's capacitance, which the dummy copies} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M2 l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.95p as=1.7p pd=5.76u ps=11.36u}
C {lab_pin.sym} 420 470 0 1 {name=l27 lab=D2}
C {lab_pin.sym} 380 500 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 420 530 0 1 {name=l29 lab=S}
C {lab_pin.sym} 420 500 0 1 {name=l30 lab=VSS}
T {as M1} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RT w=6e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l31 lab=S}
C {lab_pin.sym} 800 530 0 0 {name=l32 lab=VSS}
T {about 0.4 mA of tail at tt, set for the count at ss, -40 C, 1.14 V; paid again in the dummy} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 0 780 0 0 {name=l46 lab=A2}
T {60 fF, drops the inverters' offsets} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 750 0 0 {name=RF2 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 720 0 0 {name=l53 lab=A2}
C {lab_pin.sym} 1600 780 0 0 {name=l54 lab=B2}
T {15 kohm, holds A at the trip point} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MN3 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.72p as=0.72p pd=5.44u ps=5.44u}
C {lab_pin.sym} 2020 720 0 1 {name=l55 lab=B2}
C {lab_pin.sym} 1980 750 0 0 {name=l56 lab=A2}
C {lab_pin.sym} 2020 780 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2020 750 0 1 {name=l58 lab=VSS}
T {3/6 um: at 2.5/5 um the chain stops at ss, -40 C, 1.14 V, 8.7 GHz} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MP3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.44p as=1.44p pd=9.44u ps=9.44u}
C {lab_pin.sym} 2420 720 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2380 750 0 0 {name=l60 lab=A2}
C {lab_pin.sym} 2420 780 0 1 {name=l61 lab=B2}
C {lab_pin.sym} 2420 750 0 1 {name=l62 lab=VDD}
T {twice MN3 for a mid-rail trip} 2460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.38p as=0.68p pd=2.76u ps=5.36u}
C {lab_pin.sym} 20 970 0 1 {name=l63 lab=C2}
C {lab_pin.sym} -20 1000 0 0 {name=l64 lab=B2}
C {lab_pin.sym} 20 1030 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l66 lab=VSS}
T {2/4 um, same ratio, so the trip matches} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 420 970 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l68 lab=B2}
C {lab_pin.sym} 420 1030 0 1 {name=l69 lab=C2}
C {lab_pin.sym} 420 1000 0 1 {name=l70 lab=VDD}
T {twice MN7} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l71 lab=C2}
C {lab_pin.sym} 0 1280 0 0 {name=l72 lab=F2}
T {97 fF second coupling: at ss_hot mismatch allows one DC-coupled stage after a self-biased one} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1250 0 0 {name=RF4 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1220 0 0 {name=l73 lab=F2}
C {lab_pin.sym} 400 1280 0 0 {name=l74 lab=G2}
T {15 kohm, holds F at the trip point} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MN9 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.456p as=0.816p pd=3.16u ps=6.16u}
C {lab_pin.sym} 820 1220 0 1 {name=l75 lab=G2}
C {lab_pin.sym} 780 1250 0 0 {name=l76 lab=F2}
C {lab_pin.sym} 820 1280 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 820 1250 0 1 {name=l78 lab=VSS}
T {2.4/4.8 um: a lighter load on C5 than 3/6 um, so F swings further at ss, -40 C} 860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MP9 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.912p as=1.632p pd=5.56u ps=10.96u}
C {lab_pin.sym} 1220 1220 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1180 1250 0 0 {name=l80 lab=F2}
C {lab_pin.sym} 1220 1280 0 1 {name=l81 lab=G2}
C {lab_pin.sym} 1220 1250 0 1 {name=l82 lab=VDD}
T {twice MN9} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN5 l=0.13u w=3.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.608p as=0.848p pd=4.72u ps=6.92u}
C {lab_pin.sym} 20 1470 0 1 {name=l83 lab=O}
C {lab_pin.sym} -20 1500 0 0 {name=l84 lab=G2}
C {lab_pin.sym} 20 1530 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l86 lab=VSS}
T {3.2/6.4 um into the divide-by-16's clock pin, about 28 fF} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP5 l=0.13u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=1.216p as=1.696p pd=7.92u ps=11.72u}
C {lab_pin.sym} 420 1470 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l88 lab=G2}
C {lab_pin.sym} 420 1530 0 1 {name=l89 lab=O}
C {lab_pin.sym} 420 1500 0 1 {name=l90 lab=VDD}
T {twice MN5} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MM1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.2p as=2.2p pd=14.2u ps=14.2u}
C {lab_pin.sym} 1220 220 0 1 {name=lm11 lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=lm12 lab=D1}
C {lab_pin.sym} 1220 280 0 1 {name=lm13 lab=D1}
C {lab_pin.sym} 1220 250 0 1 {name=lm14 lab=VDD}
T {mirror diode, 10/0.13 um: holds D1 one PMOS threshold below VDD} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MM2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=2.2p as=2.2p pd=14.2u ps=14.2u}
C {lab_pin.sym} 1620 220 0 1 {name=lm21 lab=VDD}
C {lab_pin.sym} 1580 250 0 0 {name=lm22 lab=D1}
C {lab_pin.sym} 1620 280 0 1 {name=lm23 lab=D2}
C {lab_pin.sym} 1620 250 0 1 {name=lm24 lab=VDD}
T {mirror output: D2 takes both halves of the tail's swing} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RDC w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 0 {name=lm31 lab=D2}
C {lab_pin.sym} 2000 280 0 0 {name=lm32 lab=D1}
T {3.5 kohm: holds D2's mean at D1's against the mirror's offset; a larger one raises D2's swing and the dummy's pin error with it} 2060 290 0 0 0.2 0.2 {}
