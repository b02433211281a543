# Lock hold at ss_hot: the pump's matching loop rings with the PLL

## Seen
The loop bench at ss_hot (schematic, `python3 -m lisle.hand loop --corner ss_hot --processes 3`) gave
hold_pp_ps = 15.9 against the 2 ps of lock_hold, with agree_settle_pct 13.6, count10_err 0 and err10_ratio
0.660. From cycle 100 to the end of the settling run (326 cycles) the phase error swung between about −15.7
and +0.7 ps with a period of 29 reference cycles (116 ns), and VCTRL between 0.685 and 0.706 V. The same bench
at ff_cold gave hold_pp_ps = 0.34, and at tt 0.25.

## Cause
The up source's gate PG is set by the matching amplifier, which compares the replica's middle node with
VCTRL. Its 10 µA tail drives about 3 pF of gate, so the amplifier slews on the pump ripple of VCTRL and
answers it tens of nanoseconds late. In the settling run PG moved by 8 mV peak to peak and lagged VCTRL by
about a quarter of the 116 ns period. Because both sources conduct through the whole reset overlap (949 ps
at ss_hot, 479 ps at ff_cold), 8 mV on PG shifts the up charge of every cycle by several percent, enough to
hold the oscillation.

Two copies of the settling deck at ss_hot, run for 600 ns, separate the cause (design deck, schematic):

| matching amplifier input | phase error, cycles 80 to 146 | PG |
|---|---|---|
| VCTRL, as drawn | swings −33.7 to −5.5 ps, period 28 cycles | 0.723 to 0.731 V |
| held at 0.696 V by a source | settles monotonically, −26.3 to −14.2 ps | 0.7270 V |
| VCTRL through an RC of 1 MΩ and 1 pF | settles monotonically, −26.6 to −14.2 ps | 0.7270 V |

## Fix
In the design deck above, sensing VCTRL through a low-pass of about 1 µs, far below the loop bandwidth,
removes the oscillation, because the amplifier then follows only the slow movement of VCTRL across its range
and never the pulses. The filter goes into cp as a rhigh resistor and a cap_cmim device. Until the settling
run at ss_hot is repeated with it, lock_hold stays open at ss_hot.
