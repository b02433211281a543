v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tri-state PFD with reset delay and lock sampler} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -150 0 0 {name=p6 lab=UP}
C {opin.sym} -400 -120 0 0 {name=p7 lab=DN}
C {opin.sym} -400 -90 0 0 {name=p8 lab=PHERR}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -200 0 0 {name=XTIE VDD=VDD VSS=VSS prefix=sg13g2_ format="@name @@X @VDD @VSS sg13g2_tiehi"}
C {lab_pin.sym} -40 -200 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 40 -200 0 0 {name=l11 lab=HI}
T {tiehi, no symbol in the kit library} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XUP VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l12 lab=REF}
C {lab_pin.sym} -90 0 0 0 {name=l13 lab=HI}
C {lab_pin.sym} -90 20 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 90 -20 0 0 {name=l15 lab=UP}
C {lab_pin.sym} 90 0 0 0 {name=l16 lab=UPB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=XDN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l17 lab=FB}
C {lab_pin.sym} -90 200 0 0 {name=l18 lab=HI}
C {lab_pin.sym} -90 220 0 0 {name=l19 lab=RSTB}
C {lab_pin.sym} 90 180 0 0 {name=l20 lab=DN}
C {lab_pin.sym} 90 200 0 0 {name=l21 lab=DNB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -100 0 0 {name=XENB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -100 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 340 -100 0 0 {name=l51 lab=ENB}
T {EN low holds both flops in reset, so the pump rests on its dump switches} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 300 100 0 0 {name=XRST VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 220 60 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 220 100 0 0 {name=l23 lab=DN}
C {lab_pin.sym} 220 140 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=RST0}
T {reset on UP and DN, or while EN is low; the enable stays out of the UP and DN paths} 300 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 500 100 0 0 {name=XDLY VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l25 lab=RST0}
C {lab_pin.sym} 540 100 0 0 {name=l26 lab=RSTB}
T {reset delay, at least 150 ps at ff_cold} 540 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 400 0 0 {name=XERR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 380 0 0 {name=l27 lab=UP}
C {lab_pin.sym} 240 420 0 0 {name=l28 lab=DN}
C {lab_pin.sym} 360 400 0 0 {name=l29 lab=ERR}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 300 500 0 0 {name=XDIF VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 480 0 0 {name=l30 lab=UP}
C {lab_pin.sym} 240 520 0 0 {name=l31 lab=DN}
C {lab_pin.sym} 360 500 0 0 {name=l32 lab=DIF}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 400 0 0 {name=XERRD VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 400 0 0 {name=l33 lab=ERR}
C {lab_pin.sym} 540 400 0 0 {name=l34 lab=ERRD}
T {Clock the sampler from the first of UP and DN through one delay cell. At zero error the edge falls inside the reset overlap, and the bench prints its margin.} 540 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 500 0 0 {name=XPH VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 710 480 0 0 {name=l35 lab=ERRD}
C {lab_pin.sym} 710 500 0 0 {name=l36 lab=DIF}
C {lab_pin.sym} 710 520 0 0 {name=l37 lab=HI}
C {lab_pin.sym} 890 480 0 0 {name=l38 lab=PHERR}
C {lab_pin.sym} 890 500 0 0 {name=l39 lab=PHERRB}
C {capa.sym} 900 800 0 0 {name=Cw1 value=6f}
C {lab_pin.sym} 900 770 0 0 {name=l40 lab=RSTB}
C {lab_pin.sym} 900 830 0 0 {name=l41 lab=VSS}
C {capa.sym} 1000 800 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 1000 770 0 0 {name=l42 lab=RST0}
C {lab_pin.sym} 1000 830 0 0 {name=l43 lab=VSS}
C {capa.sym} 1100 800 0 0 {name=Cw3 value=4f}
C {lab_pin.sym} 1100 770 0 0 {name=l44 lab=ERR}
C {lab_pin.sym} 1100 830 0 0 {name=l45 lab=VSS}
C {capa.sym} 1200 800 0 0 {name=Cw4 value=4f}
C {lab_pin.sym} 1200 770 0 0 {name=l46 lab=ERRD}
C {lab_pin.sym} 1200 830 0 0 {name=l47 lab=VSS}
C {capa.sym} 1400 800 0 0 {name=Cw6 value=2f}
C {lab_pin.sym} 1400 770 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 1400 830 0 0 {name=l54 lab=VSS}
C {capa.sym} 1300 800 0 0 {name=Cw5 value=4f}
C {lab_pin.sym} 1300 770 0 0 {name=l48 lab=DIF}
C {lab_pin.sym} 1300 830 0 0 {name=l49 lab=VSS}
