* lisle-quad lane clock

* One converter a pair, its two outputs rising at the pair's two crossings. The lane gate is not built
* yet, so the converters drive the sampler loads directly.
.subckt lane VDD VSS IP IN QP QN OI OQ OIB OQB
xconvi VDD VSS IP IN OI OIB qconv
xconvq VDD VSS QP QN OQ OQB qconv

* Samplers, 30 fF each, and 10 fF of wire to them
xsi OI VSS cap_cmim w=4.44e-6 l=4.44e-6 m=1
xsq OQ VSS cap_cmim w=4.44e-6 l=4.44e-6 m=1
xsib OIB VSS cap_cmim w=4.44e-6 l=4.44e-6 m=1
xsqb OQB VSS cap_cmim w=4.44e-6 l=4.44e-6 m=1
Cw_oi OI VSS 10f
Cw_oq OQ VSS 10f
Cw_oib OIB VSS 10f
Cw_oqb OQB VSS 10f
.ends lane

* Trunk section between two lane taps, one wire
* 75 um of upper metal at the kit's estimate of 0.2 fF/um and 0.1 ohm/um.
.subckt trunk_section A B
Cw_near A 0 7.5f
Rw A B 7.5
Cw_far B 0 7.5f
.ends trunk_section

* Series resistor of a lane load. The pin deck measures this subcircuit at two lengths, so the width is
* set here alone.
.subckt lane_resistor A B VSS length=2e-6
xr A B VSS rppd w=1e-6 l={length} m=1 b=0
.ends lane_resistor

* Converter inputs of a lane that is not simulated, one pin a node as the series R-C that has the pin's
* admittance at 4 GHz. The benches size both from the pin deck at their own corner.
.subckt lane_load P N VSS side=4.6e-6 length=2e-6
xrp P CP VSS lane_resistor length={length}
xrn N CN VSS lane_resistor length={length}
xcp CP VSS cap_cmim w={side} l={side} m=1
xcn CN VSS cap_cmim w={side} l={side} m=1
.ends lane_load
