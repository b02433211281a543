* vco: core, bias, capacitor bank and coil

.subckt vco VDD VSS EN IB WELL OUTP OUTN CSREF B0 B1 B2 B3 B4 B5
xcore VDD VSS OUTP OUTN WELL TAILG CS vco_core
xbias VDD VSS EN IB TAILG CSREF WELL vco_bias
xbank VDD VSS OUTP OUTN B0 B1 B2 B3 B4 B5 cap_bank
xcoil OUTP OUTN VSS coil
.ends vco
