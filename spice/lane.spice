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
