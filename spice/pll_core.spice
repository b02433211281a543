* lisle-quad PLL core

* Lane CML route, one wire
* Estimated for a 300 um route: 0.2 fF/um and 0.1 ohm/um on the upper metal.
.subckt lane_route A B
Cw_near A 0 30f
Rw A B 30
Cw_far B 0 30f
.ends lane_route

* Converter inputs of a lane that is not simulated, two converters a node. The loop bench sets the
* side from the converter's measured input capacitance; 4.8 um holds two pins of about 17 fF.
.subckt lane_load P N VSS side=4.8e-6
XCP P VSS cap_cmim w={side} l={side} m=1
XCN N VSS cap_cmim w={side} l={side} m=1
.ends lane_load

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

* Divide by 2, feedback path and lanes
.subckt clock_tree VDD_DIV VDD_FB VDD_LANE VSS OUTP OUTN DIV_RSTB IB_DIV IB_FB IB_DUMMY IB_LANE
+ FB IP IN QP QN OI OQ OIB OQB load_side=4.8e-6
xdiv2 VDD_DIV VSS OUTP OUTN IP IN QP QN IB_DIV div2_cml

* Feedback converter on I, its dummy on Q
xfbconv VDD_FB VSS IP IN FB4G IB_FB qconv
xdummy VDD_FB VSS QP QN DUMMY4G IB_DUMMY qconv
Cw_fb4g FB4G VSS 4f
Cw_dummy DUMMY4G VSS 4f
xdiv16 VDD_FB VSS FB4G DIV_RSTB FB tspc_div16

* Lane 0 through its routes
xri0 IP IP_L0 lane_route
xrn0 IN IN_L0 lane_route
xrq0 QP QP_L0 lane_route
xrqn0 QN QN_L0 lane_route
xlane0 VDD_LANE VSS IP_L0 IN_L0 QP_L0 QN_L0 IB_LANE OI OQ OIB OQB lane

* Lanes 1 to 3: routes and converter inputs only
xri1 IP IP_L1 lane_route
xrn1 IN IN_L1 lane_route
xrq1 QP QP_L1 lane_route
xrqn1 QN QN_L1 lane_route
xli1 IP_L1 IN_L1 VSS lane_load side={load_side}
xlq1 QP_L1 QN_L1 VSS lane_load side={load_side}
xri2 IP IP_L2 lane_route
xrn2 IN IN_L2 lane_route
xrq2 QP QP_L2 lane_route
xrqn2 QN QN_L2 lane_route
xli2 IP_L2 IN_L2 VSS lane_load side={load_side}
xlq2 QP_L2 QN_L2 VSS lane_load side={load_side}
xri3 IP IP_L3 lane_route
xrn3 IN IN_L3 lane_route
xrq3 QP QP_L3 lane_route
xrqn3 QN QN_L3 lane_route
xli3 IP_L3 IN_L3 VSS lane_load side={load_side}
xlq3 QP_L3 QN_L3 VSS lane_load side={load_side}
.ends clock_tree

* Whole core on transistors
.subckt pll_core VDD_BIAS VDD_VCO VDD_DIV VDD_FB VDD_PUMP VDD_LANE VSS
+ REF VCO_EN CP_EN PRESET B0 B1 B2 B3 B4 B5 DIV_RSTB
+ FB PHERR CLK_REF2 CLK_FB2 VCTRL WIN_IN_HI WIN_IN_LO WIN_OUT_HI WIN_OUT_LO
+ OUTP OUTN IP IN QP QN OI OQ OIB OQB load_side=4.8e-6
xfront VDD_BIAS VDD_PUMP VSS REF FB VCO_EN CP_EN PRESET DIV_RSTB CSREF VREF VCTRL PHERR CLK_REF2
+ CLK_FB2 IB_VCO IB_DIV IB_FB IB_DUMMY IB_LANE WIN_IN_HI WIN_IN_LO WIN_OUT_HI WIN_OUT_LO pll_front
xvco VDD_VCO VSS VCO_EN IB_VCO VREF VCTRL OUTP OUTN CSREF B0 B1 B2 B3 B4 B5 vco
xclock VDD_DIV VDD_FB VDD_LANE VSS OUTP OUTN DIV_RSTB IB_DIV IB_FB IB_DUMMY IB_LANE
+ FB IP IN QP QN OI OQ OIB OQB clock_tree load_side={load_side}
.ends pll_core
