* lisle-quad behavioural oscillator and feedback divider

* These stand in for the transistor VCO and dividers only in the settling runs and in the steps
* that close the loop. Their parameters are fitted at the corner by the loop bench:
*   fnom    reference rate times 32 (Hz)
*   fwell   frequency at the well voltage vwell (Hz)
*   kvco    gain at vwell (Hz/V), kcurve its second-order term (Hz/V^2)
*   cwell   capacitance of the pair's n-well (F)
*   ileak   current that the well draws from WELL (A)
*   amp     differential half-swing of the tank (V)
*   tdiv    delay of the transistor divider from the VCO's crossing to FB (s); the output
*           stage here adds its own few tens of ps, a fixed phase that the loop takes up

* The excess phase is kept apart from the nominal ramp, because a node that counted every cycle
* would reach a thousand volts and lose the picoseconds to the simulator's relative tolerance.
.subckt vco_model VDD VSS EN IB VREF WELL OUTP OUTN CSREF
+ fnom=8e9 fwell=8e9 vwell=0.68 kvco=200e6 kcurve=0 cwell=0.6p amp=0.45
xbias VDD VSS EN IB VREF TAILG CS CSREF vco_bias
Cwell WELL VSS {cwell}
Bexcess 0 excess I = (time > 0) * ({fwell} - {fnom} + {kvco}*(V(WELL)-{vwell})
+ + {kcurve}*(V(WELL)-{vwell})*(V(WELL)-{vwell}))
Cexcess excess 0 1
Rexcess excess 0 1e15
Bp tankp VSS V = {amp}*sin(2*pi*({fnom}*time + V(excess)))
Bn tankn VSS V = -{amp}*sin(2*pi*({fnom}*time + V(excess)))

* Tank impedance seen by the divider
Rp tankp OUTP 150
Rn tankn OUTN 150
.ends vco_model

* Oscillator and divide-by-32 together: the feedback edge rises when the phase passes a
* multiple of 32 cycles, tdiv later
* The VCO's bias draws nothing that a settling run reads, so the loop bench loads VREF and EN with its
* measured input load instead.
.subckt clock_model VDD VSS WELL FB
+ fnom=8e9 fwell=8e9 vwell=0.68 kvco=200e6 kcurve=0 cwell=0.6p ileak=0 tdiv=250p
Cwell WELL VSS {cwell}
Ileak WELL VSS {ileak}
Bexcess 0 excess I = (time > 0) * ({fwell} - {fnom} + {kvco}*(V(WELL)-{vwell})
+ + {kcurve}*(V(WELL)-{vwell})*(V(WELL)-{vwell}))
Cexcess excess 0 1
Rexcess excess 0 1e15
Bfb fbsine VSS V = {vdd}*(0.5 + 0.5*tanh(6*sin(2*pi*(({fnom}*(time - {tdiv}) + V(excess))/32))))

* Drive FB through the divider's own output stage, because a buf_1 gave a slower edge and the PFD's
* FB path 16 to 21 ps more delay than its REF path, against 7 to 9 ps with the transistor divider.
xfbb fbb fbsine VDD VSS sg13g2_inv_1
xfb FB fbb VDD VSS sg13g2_inv_2
.ends clock_model
