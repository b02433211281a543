# Threshold ladder amplifier oscillates

## Seen
In the first closed version of vctrl_win the amplifier that holds the ladder tap at VREF drove a 6.4/2 µm
PMOS into the 225 kΩ ladder with a 0.5 pF Miller capacitor from its gate to the ladder top. On the slow ramp
of `python3 benches/window.py --corner tt` (schematic) the ladder top swung between 0.86 and 1.07 V with a
period of about 1 µs, and OUT_LO gave 35 edges on the up ramp instead of one. A loop-gain run of the
amplifier and ladder alone (hand deck, loop broken at the tap input with a 1 TH inductor) gave a DC gain of
127 and about 10 degrees of phase margin at 15 MHz.

## Cause
The driver runs at 4 µA in weak inversion, so its transconductance is about 0.1 mS and the right-half-plane
zero of the Miller capacitor, gm/Cc, sits near 30 MHz, close to the crossover. The zero adds phase lag just
where the second pole does.

## Fix
A 40 kΩ rhigh nulling resistor in series with a 0.95 pF capacitor moves the zero into the left half-plane.
The same loop-gain run gives 105 degrees of margin at 6 MHz, the ramp gives one edge a direction on every
output, and the four thresholds lie within 1.1 mV of 1.5, 1.333, 1.067 and 1.0 times VREF at tt.
