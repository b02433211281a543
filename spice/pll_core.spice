* lisle-quad PLL core

* Bias, phase detector, pump, filter, control window and half-rate clocks
.subckt pll_front VDD_BIAS VDD_PUMP VSS REF FB VCO_EN CP_EN PRESET DIV_RSTB CSREF VREF
+ VCTRL PHERR CLK_REF2 CLK_FB2 IB_VCO IB_DIV IB_FB IB_DUMMY IB_LANE
+ WIN_IN_HI WIN_IN_LO WIN_OUT_HI WIN_OUT_LO
xbias VDD_BIAS VSS VCO_EN VREF IB_VCO IB_CP IB_DIV IB_FB IB_DUMMY IB_LANE bias_gen
xpfd VDD_PUMP VSS REF FB CP_EN UP DN PHERR pfd
xcp VDD_PUMP VSS UP DN PRESET IB_CP VREF VCTRL cp
xlpf VCTRL VSS lpf
xwin VDD_PUMP VSS VCO_EN VREF VCTRL WIN_IN_HI WIN_IN_LO WIN_OUT_HI WIN_OUT_LO vctrl_win
xtffr VDD_PUMP VSS REF DIV_RSTB CLK_REF2 tff
xtfff VDD_PUMP VSS FB DIV_RSTB CLK_FB2 tff
.ends pll_front

* The settling run's front: bias, phase detector, pump, filter and the half-rate flops. The control window
* only feeds the logic, which that run leaves out, so the loop bench puts its input load, measured at the
* corner, on VCTRL, VREF and VCO_EN instead. The flops stay: as measured loads on REF and FB they moved the
* first cycle's phase error by 0.65 ps. The bias outputs that nothing draws return to its supply.
.subckt pll_settle_front VDD_BIAS VDD_PUMP VSS REF FB VCO_EN CP_EN PRESET DIV_RSTB VREF VCTRL PHERR
+ CLK_REF2 CLK_FB2
xbias VDD_BIAS VSS VCO_EN VREF VDD_BIAS IB_CP VDD_BIAS VDD_BIAS VDD_BIAS VDD_BIAS bias_gen
xpfd VDD_PUMP VSS REF FB CP_EN UP DN PHERR pfd
xcp VDD_PUMP VSS UP DN PRESET IB_CP VREF VCTRL cp
xlpf VCTRL VSS lpf
xtffr VDD_PUMP VSS REF DIV_RSTB CLK_REF2 tff
xtfff VDD_PUMP VSS FB DIV_RSTB CLK_FB2 tff
.ends pll_settle_front

* Divide by 2, feedback path and lanes
.subckt clock_tree VDD_DIV VDD_FB VDD_LANE VSS OUTP OUTN DIV_RSTB IB_DIV
+ FB IP IN QP QN OI OQ OIB OQB load_side=4.6e-6 load_length=2e-6
xdiv2 VDD_DIV VSS OUTP OUTN IP IN QP QN IB_DIV div2_cml

* Feedback converter on I, its dummy on Q
xfbconv VDD_FB VSS IP IN FB4G qconv_fb
xdummy VDD_FB VSS QP QN qconv_dummy
Cw_fb4g FB4G VSS 4f
xdiv16 VDD_FB VSS FB4G DIV_RSTB FB tspc_div16

* One trunk a phase wire. The core sits at one end of the four lanes and each lane's converters sit
* beside its samplers, so every wire runs 300 um past lanes 3, 2 and 1 to lane 0 at the far end. Lane 0
* is the simulated one because it sees the least swing and the longest delay.
xri3 IP IP_L3 trunk_section
xrn3 IN IN_L3 trunk_section
xrq3 QP QP_L3 trunk_section
xrqn3 QN QN_L3 trunk_section
xri2 IP_L3 IP_L2 trunk_section
xrn2 IN_L3 IN_L2 trunk_section
xrq2 QP_L3 QP_L2 trunk_section
xrqn2 QN_L3 QN_L2 trunk_section
xri1 IP_L2 IP_L1 trunk_section
xrn1 IN_L2 IN_L1 trunk_section
xrq1 QP_L2 QP_L1 trunk_section
xrqn1 QN_L2 QN_L1 trunk_section
xri0 IP_L1 IP_L0 trunk_section
xrn0 IN_L1 IN_L0 trunk_section
xrq0 QP_L1 QP_L0 trunk_section
xrqn0 QN_L1 QN_L0 trunk_section

* Lane 0 on its converters
xlane0 VDD_LANE VSS IP_L0 IN_L0 QP_L0 QN_L0 OI OQ OIB OQB lane

* Lanes 1 to 3: converter inputs at their taps
xli1 IP_L1 IN_L1 VSS lane_load side={load_side} length={load_length}
xlq1 QP_L1 QN_L1 VSS lane_load side={load_side} length={load_length}
xli2 IP_L2 IN_L2 VSS lane_load side={load_side} length={load_length}
xlq2 QP_L2 QN_L2 VSS lane_load side={load_side} length={load_length}
xli3 IP_L3 IN_L3 VSS lane_load side={load_side} length={load_length}
xlq3 QP_L3 QN_L3 VSS lane_load side={load_side} length={load_length}
.ends clock_tree

* Whole core on transistors. The loop's runs never change a bank bit, so the VCO is the held level, which
* leaves out the bank's idle bit-change sequencer.
.subckt pll_core VDD_BIAS VDD_VCO VDD_DIV VDD_FB VDD_PUMP VDD_LANE VSS
+ REF VCO_EN CP_EN PRESET B0 B1 B2 B3 B4 B5 DIV_RSTB
+ FB PHERR CLK_REF2 CLK_FB2 VCTRL WIN_IN_HI WIN_IN_LO WIN_OUT_HI WIN_OUT_LO
+ OUTP OUTN IP IN QP QN OI OQ OIB OQB load_side=4.6e-6 load_length=2e-6
* The converters bias themselves, so IB_FB, IB_DUMMY and IB_LANE are spare sinks
xfront VDD_BIAS VDD_PUMP VSS REF FB VCO_EN CP_EN PRESET DIV_RSTB CSREF VREF VCTRL PHERR CLK_REF2
+ CLK_FB2 IB_VCO IB_DIV IB_FB IB_DUMMY IB_LANE WIN_IN_HI WIN_IN_LO WIN_OUT_HI WIN_OUT_LO pll_front
xvco VDD_VCO VSS VCO_EN IB_VCO VREF VCTRL OUTP OUTN CSREF B0 B1 B2 B3 B4 B5 vco_held
xclock VDD_DIV VDD_FB VDD_LANE VSS OUTP OUTN DIV_RSTB IB_DIV
+ FB IP IN QP QN OI OQ OIB OQB clock_tree load_side={load_side} load_length={load_length}
.ends pll_core
