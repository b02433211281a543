* vco: core, bias, capacitor bank, the bank's gate drivers and bit-change sequencer, and coil

* The pair's n-well junction to the substrate sits here rather than in vco_core, because signoff
* does not take the PDK's ddnwpsub in a cell schematic. It loads WELL and leaks into it at 125 C.
.subckt vco VDD VSS EN IB VREF WELL OUTP OUTN CSREF B0 B1 B2 B3 B4 B5
xcore VDD VSS OUTP OUTN WELL TAILG CS vco_core
xbias VDD VSS EN IB VREF TAILG CS CSREF vco_bias
xbank VDD VSS OUTP OUTN BS0 BS1 BS2 BS3 BS4 BS5 G0 G1 G2 G3 G4 G5 BN0 BN1 BN2 BN3 BN4 BN5
+ K0 K1 K2 K3 K4 K5 R0 R1 R2 R3 R4 R5 cap_bank
xdrv VDD VSS B0 B1 B2 B3 B4 B5 BO0 BO1 BO2 BO3 BO4 BO5 BE0 BE1 BE2 BE3 BE4 BE5 BJ0 BJ1 BJ2 BJ3 BJ4 BJ5
+ BS0 BS1 BS2 BS3 BS4 BS5 G0 G1 G2 G3 G4 G5 BN0 BN1 BN2 BN3 BN4 BN5 K0 K1 K2 K3 K4 K5 R0 R1 R2 R3 R4 R5
+ bank_drv
xseq VDD VSS B0 B1 B2 B3 B4 B5 BO0 BO1 BO2 BO3 BO4 BO5 BE0 BE1 BE2 BE3 BE4 BE5 BJ0 BJ1 BJ2 BJ3 BJ4 BJ5
+ bank_seq
xcoil OUTP OUTN VSS coil
xwell WELL VSS ddnwpsub l=125u w=14u
.ends vco

* vco_held: the same VCO for runs whose bits never change. Once a change has run through the sequencer's
* delays, each delayed copy of a bit equals the bit, so the gate drivers take the bit itself there and the
* idle delay chain is left out. The drivers stay, because their output impedance loads the bank's gates:
* with the gates on kit tie cells instead, band 0 at tt ran 540 ppm fast.
.subckt vco_held VDD VSS EN IB VREF WELL OUTP OUTN CSREF B0 B1 B2 B3 B4 B5
xcore VDD VSS OUTP OUTN WELL TAILG CS vco_core
xbias VDD VSS EN IB VREF TAILG CS CSREF vco_bias
xbank VDD VSS OUTP OUTN BS0 BS1 BS2 BS3 BS4 BS5 G0 G1 G2 G3 G4 G5 BN0 BN1 BN2 BN3 BN4 BN5
+ K0 K1 K2 K3 K4 K5 R0 R1 R2 R3 R4 R5 cap_bank
xdrv VDD VSS B0 B1 B2 B3 B4 B5 B0 B1 B2 B3 B4 B5 B0 B1 B2 B3 B4 B5 B0 B1 B2 B3 B4 B5
+ BS0 BS1 BS2 BS3 BS4 BS5 G0 G1 G2 G3 G4 G5 BN0 BN1 BN2 BN3 BN4 BN5 K0 K1 K2 K3 K4 K5 R0 R1 R2 R3 R4 R5
+ bank_drv
xcoil OUTP OUTN VSS coil
xwell WELL VSS ddnwpsub l=125u w=14u
.ends vco_held
