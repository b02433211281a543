v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bank gate drivers: switch, ground, precharge, top-up and bias gates from a bit and its sequencer's delays} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=B0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=B2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=B3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=B4}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=B5}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=BO0}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=BO1}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=BO2}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=BO3}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=BO4}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=BO5}
C {ipin.sym} -400 20 0 0 {name=p15 lab=BE0}
C {ipin.sym} -400 50 0 0 {name=p16 lab=BE1}
C {ipin.sym} -400 80 0 0 {name=p17 lab=BE2}
C {ipin.sym} -400 110 0 0 {name=p18 lab=BE3}
C {ipin.sym} -400 140 0 0 {name=p19 lab=BE4}
C {ipin.sym} -400 170 0 0 {name=p20 lab=BE5}
C {ipin.sym} -400 200 0 0 {name=p21 lab=BJ0}
C {ipin.sym} -400 230 0 0 {name=p22 lab=BJ1}
C {ipin.sym} -400 260 0 0 {name=p23 lab=BJ2}
C {ipin.sym} -400 290 0 0 {name=p24 lab=BJ3}
C {ipin.sym} -400 320 0 0 {name=p25 lab=BJ4}
C {ipin.sym} -400 350 0 0 {name=p26 lab=BJ5}
C {opin.sym} -400 380 0 0 {name=p27 lab=BS0}
C {opin.sym} -400 410 0 0 {name=p28 lab=BS1}
C {opin.sym} -400 440 0 0 {name=p29 lab=BS2}
C {opin.sym} -400 470 0 0 {name=p30 lab=BS3}
C {opin.sym} -400 500 0 0 {name=p31 lab=BS4}
C {opin.sym} -400 530 0 0 {name=p32 lab=BS5}
C {opin.sym} -400 560 0 0 {name=p33 lab=G0}
C {opin.sym} -400 590 0 0 {name=p34 lab=G1}
C {opin.sym} -400 620 0 0 {name=p35 lab=G2}
C {opin.sym} -400 650 0 0 {name=p36 lab=G3}
C {opin.sym} -400 680 0 0 {name=p37 lab=G4}
C {opin.sym} -400 710 0 0 {name=p38 lab=G5}
C {opin.sym} -400 740 0 0 {name=p39 lab=BN0}
C {opin.sym} -400 770 0 0 {name=p40 lab=BN1}
C {opin.sym} -400 800 0 0 {name=p41 lab=BN2}
C {opin.sym} -400 830 0 0 {name=p42 lab=BN3}
C {opin.sym} -400 860 0 0 {name=p43 lab=BN4}
C {opin.sym} -400 890 0 0 {name=p44 lab=BN5}
C {opin.sym} -400 920 0 0 {name=p45 lab=K0}
C {opin.sym} -400 950 0 0 {name=p46 lab=K1}
C {opin.sym} -400 980 0 0 {name=p47 lab=K2}
C {opin.sym} -400 1010 0 0 {name=p48 lab=K3}
C {opin.sym} -400 1040 0 0 {name=p49 lab=K4}
C {opin.sym} -400 1070 0 0 {name=p50 lab=K5}
C {opin.sym} -400 1100 0 0 {name=p51 lab=R0}
C {opin.sym} -400 1130 0 0 {name=p52 lab=R1}
C {opin.sym} -400 1160 0 0 {name=p53 lab=R2}
C {opin.sym} -400 1190 0 0 {name=p54 lab=R3}
C {opin.sym} -400 1220 0 0 {name=p55 lab=R4}
C {opin.sym} -400 1250 0 0 {name=p56 lab=R5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 300 0 0 {name=XI0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: only logic gates behind it} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 300 0 0 {name=l51 lab=B0}
C {lab_pin.sym} 1640 300 0 0 {name=l52 lab=BN0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 300 0 0 {name=XG0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: 1.5 um of ground-switch gate} 2040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 300 0 0 {name=l53 lab=BN0}
C {lab_pin.sym} 2040 300 0 0 {name=l54 lab=G0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 300 0 0 {name=XK0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 4440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 280 0 0 {name=l65 lab=BN0}
C {lab_pin.sym} 4340 320 0 0 {name=l66 lab=BJ0}
C {lab_pin.sym} 4460 300 0 0 {name=l67 lab=K0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 600 0 0 {name=XS0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_1: holds the 6.4 um switch gate against the precharge kick} 440 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 600 0 0 {name=l71 lab=BO0}
C {lab_pin.sym} 440 600 0 0 {name=l72 lab=BS0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 600 0 0 {name=XR0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 840 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 580 0 0 {name=l73 lab=BN0}
C {lab_pin.sym} 740 620 0 0 {name=l74 lab=BE0}
C {lab_pin.sym} 860 600 0 0 {name=l75 lab=R0}
T {precharge pulse, ends before the switch opens} 840 590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 900 0 0 {name=XI1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: only logic gates behind it} 1640 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 900 0 0 {name=l120 lab=B1}
C {lab_pin.sym} 1640 900 0 0 {name=l121 lab=BN1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 900 0 0 {name=XG1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_2: 2.5 um of ground-switch gate} 2040 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 900 0 0 {name=l122 lab=BN1}
C {lab_pin.sym} 2040 900 0 0 {name=l123 lab=G1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 900 0 0 {name=XK1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 4440 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 880 0 0 {name=l134 lab=BN1}
C {lab_pin.sym} 4340 920 0 0 {name=l135 lab=BJ1}
C {lab_pin.sym} 4460 900 0 0 {name=l136 lab=K1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 1200 0 0 {name=XS1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_2: holds the 12.8 um switch gate against the precharge kick} 440 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1200 0 0 {name=l140 lab=BO1}
C {lab_pin.sym} 440 1200 0 0 {name=l141 lab=BS1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1200 0 0 {name=XR1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 840 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1180 0 0 {name=l142 lab=BN1}
C {lab_pin.sym} 740 1220 0 0 {name=l143 lab=BE1}
C {lab_pin.sym} 860 1200 0 0 {name=l144 lab=R1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1500 0 0 {name=XI2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: only logic gates behind it} 1640 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 1500 0 0 {name=l189 lab=B2}
C {lab_pin.sym} 1640 1500 0 0 {name=l190 lab=BN2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2000 1500 0 0 {name=XG2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_4: 4.5 um of ground-switch gate} 2040 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 1500 0 0 {name=l191 lab=BN2}
C {lab_pin.sym} 2040 1500 0 0 {name=l192 lab=G2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 1500 0 0 {name=XK2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 4440 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 1480 0 0 {name=l203 lab=BN2}
C {lab_pin.sym} 4340 1520 0 0 {name=l204 lab=BJ2}
C {lab_pin.sym} 4460 1500 0 0 {name=l205 lab=K2}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 1800 0 0 {name=XS2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_4: holds the 25.6 um switch gate against the precharge kick} 440 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1800 0 0 {name=l209 lab=BO2}
C {lab_pin.sym} 440 1800 0 0 {name=l210 lab=BS2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1800 0 0 {name=XR2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 840 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1780 0 0 {name=l211 lab=BN2}
C {lab_pin.sym} 740 1820 0 0 {name=l212 lab=BE2}
C {lab_pin.sym} 860 1800 0 0 {name=l213 lab=R2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2100 0 0 {name=XI3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: only logic gates behind it} 1640 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 2100 0 0 {name=l258 lab=B3}
C {lab_pin.sym} 1640 2100 0 0 {name=l259 lab=BN3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2000 2100 0 0 {name=XG3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_4: 8.5 um of ground-switch gate} 2040 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 2100 0 0 {name=l260 lab=BN3}
C {lab_pin.sym} 2040 2100 0 0 {name=l261 lab=G3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4400 2100 0 0 {name=XK3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 4440 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 2080 0 0 {name=l272 lab=BN3}
C {lab_pin.sym} 4340 2120 0 0 {name=l273 lab=BJ3}
C {lab_pin.sym} 4460 2100 0 0 {name=l274 lab=K3}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 2400 0 0 {name=XS3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_4: holds the 51.2 um switch gate against the precharge kick} 440 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 2400 0 0 {name=l278 lab=BO3}
C {lab_pin.sym} 440 2400 0 0 {name=l279 lab=BS3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 2400 0 0 {name=XR3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_1: drives a logic-level gate only} 840 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2380 0 0 {name=l280 lab=BN3}
C {lab_pin.sym} 740 2420 0 0 {name=l281 lab=BE3}
C {lab_pin.sym} 860 2400 0 0 {name=l282 lab=R3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2700 0 0 {name=XI4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: only logic gates behind it} 1640 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 2700 0 0 {name=l327 lab=B4}
C {lab_pin.sym} 1640 2700 0 0 {name=l328 lab=BN4}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2000 2700 0 0 {name=XG4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_8: 16.5 um of ground-switch gate} 2040 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 2700 0 0 {name=l329 lab=BN4}
C {lab_pin.sym} 2040 2700 0 0 {name=l330 lab=G4}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 4400 2700 0 0 {name=XK4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_2: twice the drive for the large bits' gates} 4440 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 2680 0 0 {name=l341 lab=BN4}
C {lab_pin.sym} 4340 2720 0 0 {name=l342 lab=BJ4}
C {lab_pin.sym} 4460 2700 0 0 {name=l343 lab=K4}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 400 3000 0 0 {name=XS4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_8: holds the 102.4 um switch gate against the precharge kick} 440 2960 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 3000 0 0 {name=l347 lab=BO4}
C {lab_pin.sym} 440 3000 0 0 {name=l348 lab=BS4}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 800 3000 0 0 {name=XR4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_2: twice the drive for the large bits' gates} 840 2960 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 2980 0 0 {name=l349 lab=BN4}
C {lab_pin.sym} 740 3020 0 0 {name=l350 lab=BE4}
C {lab_pin.sym} 860 3000 0 0 {name=l351 lab=R4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3300 0 0 {name=XI5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_1: only logic gates behind it} 1640 3260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 3300 0 0 {name=l396 lab=B5}
C {lab_pin.sym} 1640 3300 0 0 {name=l397 lab=BN5}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2000 3300 0 0 {name=XG5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {inv_16: 32.5 um of ground-switch gate} 2040 3260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 3300 0 0 {name=l398 lab=BN5}
C {lab_pin.sym} 2040 3300 0 0 {name=l399 lab=G5}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 4400 3300 0 0 {name=XK5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_2: twice the drive for the large bits' gates} 4440 3260 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 3280 0 0 {name=l410 lab=BN5}
C {lab_pin.sym} 4340 3320 0 0 {name=l411 lab=BJ5}
C {lab_pin.sym} 4460 3300 0 0 {name=l412 lab=K5}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 400 3600 0 0 {name=XS5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {buf_16: holds the 204.8 um switch gate against the precharge kick} 440 3560 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 3600 0 0 {name=l416 lab=BO5}
C {lab_pin.sym} 440 3600 0 0 {name=l417 lab=BS5}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 800 3600 0 0 {name=XR5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {and2_2: twice the drive for the large bits' gates} 840 3560 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 3580 0 0 {name=l418 lab=BN5}
C {lab_pin.sym} 740 3620 0 0 {name=l419 lab=BE5}
C {lab_pin.sym} 860 3600 0 0 {name=l420 lab=R5}
