* vco: core, bias, capacitor bank and coil

* The pair's n-well junction to the substrate sits here rather than in vco_core, because signoff
* does not take the PDK's ddnwpsub in a cell schematic. It loads WELL and leaks into it at 125 C.
.subckt vco VDD VSS EN IB VREF WELL OUTP OUTN CSREF B0 B1 B2 B3 B4 B5
xcore VDD VSS OUTP OUTN WELL TAILG CS vco_core
xbias VDD VSS EN IB VREF TAILG CS CSREF vco_bias
xbank VDD VSS OUTP OUTN B0 B1 B2 B3 B4 B5 cap_bank
xcoil OUTP OUTN VSS coil
xwell WELL VSS ddnwpsub l=125u w=14u
.ends vco
