v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bank bit-change sequencer: the delays that order a bit's change, for the bank's gate drivers} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=B0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=B2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=B3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=B4}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=B5}
C {opin.sym} -400 -160 0 0 {name=p9 lab=BO0}
C {opin.sym} -400 -130 0 0 {name=p10 lab=BO1}
C {opin.sym} -400 -100 0 0 {name=p11 lab=BO2}
C {opin.sym} -400 -70 0 0 {name=p12 lab=BO3}
C {opin.sym} -400 -40 0 0 {name=p13 lab=BO4}
C {opin.sym} -400 -10 0 0 {name=p14 lab=BO5}
C {opin.sym} -400 20 0 0 {name=p15 lab=BE0}
C {opin.sym} -400 50 0 0 {name=p16 lab=BE1}
C {opin.sym} -400 80 0 0 {name=p17 lab=BE2}
C {opin.sym} -400 110 0 0 {name=p18 lab=BE3}
C {opin.sym} -400 140 0 0 {name=p19 lab=BE4}
C {opin.sym} -400 170 0 0 {name=p20 lab=BE5}
C {opin.sym} -400 200 0 0 {name=p21 lab=BJ0}
C {opin.sym} -400 230 0 0 {name=p22 lab=BJ1}
C {opin.sym} -400 260 0 0 {name=p23 lab=BJ2}
C {opin.sym} -400 290 0 0 {name=p24 lab=BJ3}
C {opin.sym} -400 320 0 0 {name=p25 lab=BJ4}
C {opin.sym} -400 350 0 0 {name=p26 lab=BJ5}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 300 0 0 {name=XD0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dlygate4sd1 a step: bits 0 to 2 precharge their small nodes fast} 2440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 300 0 0 {name=l55 lab=B0}
C {lab_pin.sym} 2440 300 0 0 {name=l56 lab=BD0}
T {delays the precharge end and the switch opening} 2440 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2800 300 0 0 {name=XE0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 300 0 0 {name=l57 lab=BD0}
C {lab_pin.sym} 2840 300 0 0 {name=l58 lab=BE0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3200 300 0 0 {name=XF0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 300 0 0 {name=l59 lab=BE0}
C {lab_pin.sym} 3240 300 0 0 {name=l60 lab=BF0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3600 300 0 0 {name=XH0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 300 0 0 {name=l61 lab=BF0}
C {lab_pin.sym} 3640 300 0 0 {name=l62 lab=BG0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 4000 300 0 0 {name=XJ0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 300 0 0 {name=l63 lab=BG0}
C {lab_pin.sym} 4040 300 0 0 {name=l64 lab=BJ0}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 600 0 0 {name=XO0 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {or2_1: starts the delay chain, one gate of load} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 580 0 0 {name=l68 lab=B0}
C {lab_pin.sym} -60 620 0 0 {name=l69 lab=BF0}
C {lab_pin.sym} 60 600 0 0 {name=l70 lab=BO0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 900 0 0 {name=XD1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dlygate4sd1 a step: bits 0 to 2 precharge their small nodes fast} 2440 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 900 0 0 {name=l124 lab=B1}
C {lab_pin.sym} 2440 900 0 0 {name=l125 lab=BD1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2800 900 0 0 {name=XE1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 900 0 0 {name=l126 lab=BD1}
C {lab_pin.sym} 2840 900 0 0 {name=l127 lab=BE1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3200 900 0 0 {name=XF1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 900 0 0 {name=l128 lab=BE1}
C {lab_pin.sym} 3240 900 0 0 {name=l129 lab=BF1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3600 900 0 0 {name=XH1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 900 0 0 {name=l130 lab=BF1}
C {lab_pin.sym} 3640 900 0 0 {name=l131 lab=BG1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 4000 900 0 0 {name=XJ1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 900 0 0 {name=l132 lab=BG1}
C {lab_pin.sym} 4040 900 0 0 {name=l133 lab=BJ1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1200 0 0 {name=XO1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {or2_1: starts the delay chain, one gate of load} 40 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 1180 0 0 {name=l137 lab=B1}
C {lab_pin.sym} -60 1220 0 0 {name=l138 lab=BF1}
C {lab_pin.sym} 60 1200 0 0 {name=l139 lab=BO1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2400 1500 0 0 {name=XD2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dlygate4sd1 a step: bits 0 to 2 precharge their small nodes fast} 2440 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 1500 0 0 {name=l193 lab=B2}
C {lab_pin.sym} 2440 1500 0 0 {name=l194 lab=BD2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2800 1500 0 0 {name=XE2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 1500 0 0 {name=l195 lab=BD2}
C {lab_pin.sym} 2840 1500 0 0 {name=l196 lab=BE2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3200 1500 0 0 {name=XF2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 1500 0 0 {name=l197 lab=BE2}
C {lab_pin.sym} 3240 1500 0 0 {name=l198 lab=BF2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 3600 1500 0 0 {name=XH2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 1500 0 0 {name=l199 lab=BF2}
C {lab_pin.sym} 3640 1500 0 0 {name=l200 lab=BG2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 4000 1500 0 0 {name=XJ2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 1500 0 0 {name=l201 lab=BG2}
C {lab_pin.sym} 4040 1500 0 0 {name=l202 lab=BJ2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1800 0 0 {name=XO2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {or2_1: starts the delay chain, one gate of load} 40 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 1780 0 0 {name=l206 lab=B2}
C {lab_pin.sym} -60 1820 0 0 {name=l207 lab=BF2}
C {lab_pin.sym} 60 1800 0 0 {name=l208 lab=BO2}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2400 2100 0 0 {name=XD3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dlygate4sd2 a step: bits 3 to 5 hold up to 0.35 pF a node} 2440 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 2100 0 0 {name=l262 lab=B3}
C {lab_pin.sym} 2440 2100 0 0 {name=l263 lab=BD3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2800 2100 0 0 {name=XE3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 2100 0 0 {name=l264 lab=BD3}
C {lab_pin.sym} 2840 2100 0 0 {name=l265 lab=BE3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3200 2100 0 0 {name=XF3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 2100 0 0 {name=l266 lab=BE3}
C {lab_pin.sym} 3240 2100 0 0 {name=l267 lab=BF3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3600 2100 0 0 {name=XH3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 2100 0 0 {name=l268 lab=BF3}
C {lab_pin.sym} 3640 2100 0 0 {name=l269 lab=BG3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 4000 2100 0 0 {name=XJ3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 2100 0 0 {name=l270 lab=BG3}
C {lab_pin.sym} 4040 2100 0 0 {name=l271 lab=BJ3}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 2400 0 0 {name=XO3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {or2_1: starts the delay chain, one gate of load} 40 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 2380 0 0 {name=l275 lab=B3}
C {lab_pin.sym} -60 2420 0 0 {name=l276 lab=BF3}
C {lab_pin.sym} 60 2400 0 0 {name=l277 lab=BO3}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2400 2700 0 0 {name=XD4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dlygate4sd2 a step: bits 3 to 5 hold up to 0.35 pF a node} 2440 2660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 2700 0 0 {name=l331 lab=B4}
C {lab_pin.sym} 2440 2700 0 0 {name=l332 lab=BD4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2800 2700 0 0 {name=XE4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 2700 0 0 {name=l333 lab=BD4}
C {lab_pin.sym} 2840 2700 0 0 {name=l334 lab=BE4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3200 2700 0 0 {name=XF4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 2700 0 0 {name=l335 lab=BE4}
C {lab_pin.sym} 3240 2700 0 0 {name=l336 lab=BF4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3600 2700 0 0 {name=XH4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 2700 0 0 {name=l337 lab=BF4}
C {lab_pin.sym} 3640 2700 0 0 {name=l338 lab=BG4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 4000 2700 0 0 {name=XJ4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 2700 0 0 {name=l339 lab=BG4}
C {lab_pin.sym} 4040 2700 0 0 {name=l340 lab=BJ4}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 3000 0 0 {name=XO4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {or2_1: starts the delay chain, one gate of load} 40 2960 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 2980 0 0 {name=l344 lab=B4}
C {lab_pin.sym} -60 3020 0 0 {name=l345 lab=BF4}
C {lab_pin.sym} 60 3000 0 0 {name=l346 lab=BO4}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2400 3300 0 0 {name=XD5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {dlygate4sd2 a step: bits 3 to 5 hold up to 0.35 pF a node} 2440 3260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 3300 0 0 {name=l400 lab=B5}
C {lab_pin.sym} 2440 3300 0 0 {name=l401 lab=BD5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 2800 3300 0 0 {name=XE5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 3300 0 0 {name=l402 lab=BD5}
C {lab_pin.sym} 2840 3300 0 0 {name=l403 lab=BE5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3200 3300 0 0 {name=XF5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3160 3300 0 0 {name=l404 lab=BE5}
C {lab_pin.sym} 3240 3300 0 0 {name=l405 lab=BF5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 3600 3300 0 0 {name=XH5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3560 3300 0 0 {name=l406 lab=BF5}
C {lab_pin.sym} 3640 3300 0 0 {name=l407 lab=BG5}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 4000 3300 0 0 {name=XJ5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3960 3300 0 0 {name=l408 lab=BG5}
C {lab_pin.sym} 4040 3300 0 0 {name=l409 lab=BJ5}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 3600 0 0 {name=XO5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {or2_1: starts the delay chain, one gate of load} 40 3560 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 3580 0 0 {name=l413 lab=B5}
C {lab_pin.sym} -60 3620 0 0 {name=l414 lab=BF5}
C {lab_pin.sym} 60 3600 0 0 {name=l415 lab=BO5}
