# Control voltage dips under the floor

## Seen
With REF stopped and DN held on, VCTRL fell from 0.68 V to 0.466 V before the floor comparator cut the
down source (bias_gen, pfd, cp and lpf with a 0.6 pF stand-in for the well, tt, schematic, design deck). The
control_floor row of the specification needs 0.55 V.

## Cause
Through R1 the control node carries only C2 and the well, about 1.05 pF, so 140 µA moves it by
0.13 V/ns. The first comparator had a 20 µA tail and took 1.3 ns to trip. Its reference node also sagged
by 36 mV from the input pair's kickback, which moved the trip point down as VCTRL fell.

## Fix
Each comparator has an 80 µA tail and a 0.13 µm input pair, which cut the delay to about 0.35 ns. Both
level-shifted references carry a 0.5 pF cap_cmim. The floor offset was lowered to 15 kΩ × 10 µA so that
the comparator trips at about CSREF − 0.16 V. The lowest VCTRL in the same run became 0.566 V.

## Later
The comparator described here was replaced by an amplifier clamp that sources current into VCTRL. Its catch is
still too slow, and VCTRL again falls below 0.55 V (see the note on the floor clamp's speed).
