* coil: 0.6 nH differential with centre tap, pi model

* The kit has no inductor model, so the coil is a lumped pi model of plain
* R, L and C. The substrate network returns through CT, which the level above
* ties to VSS.
.subckt coil P N CT

* Windings
Lp P pm 0.195n
Rp pm CT 1.25
Ln nm N 0.195n
Rn CT nm 1.25
Kpn Lp Ln 0.5

* Oxide and substrate at each end
Coxp P subp 40f
Rsubp subp CT 250
Coxn N subn 40f
Rsubn subn CT 250

.ends coil
