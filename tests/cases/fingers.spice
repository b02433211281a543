* fingers, a hand-written extraction in Magic's form
.subckt fingers VDD VSS A Y T
X0 VSS A T VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 T A VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 VSS A T VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 Y A T VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 Y A VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X6 VDD Y VSS rppd l=4.6u w=4u b=0
Cw0 Y VSS 1.5e-15
Cw1 A T 2e-16
.ends fingers
