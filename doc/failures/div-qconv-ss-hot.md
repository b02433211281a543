# Converter inverters too weak at ss_hot

## Seen
With the route drivers fixed, the lane converters still did not switch at ss_hot in the quad bench (lane I
output 0.54 to 1.17 V with routes of 0.44 V p-p). Driven alone at ss_hot by ideal 4.08 GHz sines at a 0.75 V
common mode and 40 fF of load, the converter's output settled after about 5 ns at 0.34 to 1.15 V for 0.5 V
p-p a side and at 0.30 to 1.15 V for 0.6 V p-p. Runs shorter than 5 ns looked rail to rail, because the
self-biased inverter had not yet settled.

## Cause
The first inverter is held at its own threshold, about 0.57 V at ss_hot, where both devices have little
overdrive. With 1.5/3 um devices driving a second inverter of the same size, each stage gave a gain of about
1.3 at 4 GHz, and the chain ended with a duty far from half and a low level near 0.3 V.

## Fix
The first two inverters are 3/6 um. Driven alone as above, the converter settles rail to rail with 0.35 V
p-p a side at a 0.8 V common mode (duty 52.8 %). Widening only the last three inverters did not help. In the
quad bench the lane duty is 52.4 to 53.3 % at ss_hot and 51.5 to 51.7 % at tt, and a lane takes 4.99 mW at
tt against 4.83 mW before. The input pair is unchanged, so the pin capacitance stays 17.4 fF.
