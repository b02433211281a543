# Static phase offset of the PFD and pump

## Seen
The whole loop on transistors at tt corrected a 100 ps starting error only to 45.8 ps after 40 reference
cycles and settled toward about 45 ps. With the PFD and pump alone (bias_gen, pfd and cp at tt, schematic,
CSREF from a source at 0.815 V, VCTRL held at 0.7 V, REF and FB at 250 MHz through kit inverters), the
average current into VCTRL over whole cycles was:

| FB lag behind REF (ps) | -100 | -50 | 0 | +50 | +100 |
|---|---|---|---|---|---|
| net current (µA) | -5.44 | -3.89 | -2.23 | -0.51 | +1.15 |

The loop therefore settled with FB about 68 ps late. The UP and DN overlap at zero error was 588 ps at tt.

## Cause
The pump hands its current from the dump switch to the output switch. The charge delivered to VCTRL is set
by the instant the dump switch opens and the instant the first of the two switches changes at the end of the
pulse, so the gate timing of all four switches matters, not only the output pair. The up output switch was
driven from the flop's Q_N through an OR3 and its dump switch from Q through an AND3. The down pair was
driven the other way round. Q_N of sg13g2_dfrbp_1 leads Q by 64 ps on the clock edge and by 53 ps on reset,
so the up side opened its dump switch late and closed its output switch early. On the down side the dump
switch opened 39 ps before the output switch closed, and the down source pulled its node from 0.55 V to
0.29 V, which was then recharged from VCTRL.

The overlap was long because the reset went through a sg13g2_dlygate4sd2_1 (231 ps at tt) on top of the
flops' own reset-to-Q delay of about 280 ps.

## Fix tried
The fix below was tried in the PFD and pump run and has not landed. The pump in the schematics is still the
first cut, because the pump bench and the whole loop were not rerun at every corner with the change.

Each pair is driven from one signal. The up output switch takes UP through a NAND3 (with EN and the
ceiling clamp) and two inverters, and the down output switch takes DN through a NAND3 and a NAND2 wired as
an inverter. Each dump switch is driven by an inverter from its own output switch gate, so a pulse always
starts make-before-break. The NAND2 has a fast rise and a slow fall, which lengthens the down pulse by
the extra inverter delay of the up chain. UPB and DNB are then no longer used by cp.

With the reset delay cell removed, the NAND drives RESET_B directly and the overlap is 435 ps at tt. The floor
resistor then has to go from 15 kΩ to 18 kΩ (a trip near CSREF − 0.19 V), so that the down source works at
the preset at ff_cold, where it gave icp_dn_ua 172.8 and vctrl_min_v 0.557 V in the pump bench.

Intermediate versions, all in the same PFD and pump run at tt and 0.7 V, show how sensitive the result is:

| drive of the switch gates | net current at zero lag (µA) |
|---|---|
| first cut (OR3 from Q_N, AND3 from Q) | -2.23 |
| NAND3 and one inv_1 to the dump switch | -6.45 |
| NAND3, inv_2, inv_4 and inv_2 to the dump switch (up), NAND3, inv_4 and inv_4 (down) | +0.90 |
| OR3 from Q_N, AND3 from Q, inverters to the dump switches | -1.42 |
| as the third row, down driver a NAND2 wired as an inverter | -0.17 |

With the last version the same run gives:

| corner | VCTRL (V) | net current at zero lag (µA) |
|---|---|---|
| tt | 0.7 | -0.17 (offset 4.5 ps, effective Icp 148 µA) |
| tt | 0.85 | -0.84 |
| ss_hot | 0.7 | -0.39 |
| ff_cold | 0.7 | -0.32 |

The floor resistor was 15 kΩ in these runs. At tt and 0.85 V the target of ±0.2 µA is still missed. At 0.6 V the run reads +12.1 µA because the floor
clamp trips above 0.6 V at tt and steers DN to the dump, so no offset can be read there. An `offset_ps` figure
for the pump bench (zero crossing of the net current against lag at 0.7 V) goes with the change.

## Open problem
With the VCO on the held control node, as in the pump bench, the charge of single pulses at zero lag
varies from cycle to cycle by about ±30 fC at ff_cold, although REF and FB are periodic. The pump bench at
ff_cold (schematic) gave an offset of 38.6 ps from three cycles. Averaged over nine cycles, the same decks
give -1.18 µA at zero lag and +0.99 µA at +50 ps, an offset of about 27 ps, against -0.32 µA (about 2 ps)
in the run above without the VCO and with CSREF from a source. The cause has not been found.

## Later: drivers from one node, dummies and matched sources
The cp now takes only UP and DN. Each pair of switches is driven from its own input through a true path of two
inverters and a complement path of a pass gate and one inverter, with the last inverters skewed so that the
output switch always closes before its dump switch opens and opens after it closes. EN acts on the PFD's reset
and no longer sits between the PFD and the switches. Half-size dummies on VCTRL and DUMP cancel the channel
charge of the output switches, and the up source follows the down source through a replica loop (see the note on
pump current mismatch).

With VCTRL held by a source (bias_gen, pfd and cp, REF and FB through kit inverters, schematic, design deck), the
lag of zero net charge moved as follows at tt and 0.72 V.

| change | offset (ps) |
|---|---|
| drivers from one node, keepers between the pair | +30.2 |
| half-size dummies added | +27.8 |
| weaker pull-down on the down drivers (0.6 µm) | +16.6 |
| and a weaker pull-up on the up drivers (1.5 µm) | +6.5 |
| down drivers 0.5 µm, up drivers 1 µm | +4.1 |
| down switches 12 µm | +2.3 |

The same deck gave +20.8 ps at 0.85 V. There the down switches run as cascodes with only 0.35 V of gate drive,
both switches of the pair are nearly off where their gates cross, and SD falls by about 60 mV at each turn-on.
The dump node also sits 14 mV below VCTRL at 0.85 V, so SU and SD move when the current changes path. A dump
amplifier with longer devices made it worse (+63 ps), because it answered the pulses more slowly.

## Status
The offset at 0.85 V is still open. The pump bench's offset functions, run alone at each corner (VCO level on
VCTRL with its tail off, REF and FB through kit inverters, schematic), gave the lags of zero net charge below.

| corner | 0.65 V | 0.72 V | 0.85 V | preset |
|---|---|---|---|---|
| tt | see the report of this run | | | |
| ss_hot | −3.6 ps | +4.7 ps | +51.2 ps | +1.4 ps (0.696 V) |
| ff_cold | −10.2 ps | not valid | not valid | |

At ff_cold the runs at 0.72 and 0.85 V did not start at their control voltage. The operating point put VCTRL
near 0.595 V although the PFD was held in reset, so their charges are those of 0.595 V. The bench now refuses
such a run.

## Later: the dump node sagged below VCTRL
The offset at 0.85 V did not come from the down switches' gate drive. Moving the down switches below two
cascodes (one to VCTRL, one to the dump) gave +57.1 ps at 0.85 V and +10.9 ps at 0.72 V at ss_hot, against
+54.1 ps and +8.0 ps before (bias_gen, pfd and cp, VCTRL held by a source, schematic, design deck), so it was
dropped. The cause is the dump amplifier. Its 8 µm loads leave too little headroom at high VCTRL, and DUMP sat
3.7 mV below VCTRL at 0.60 V and 35.2 mV below at 0.85 V (ss_hot, operating point). Each time the up current
moves from the dump to VCTRL, SU must rise by that difference, and the charge on SU is taken from the pulse.

The loads are now 160 µm by 1 µm and the inputs 20 µm by 1 µm. DUMP is then within +10.1 to −2.6 mV of VCTRL
from 0.60 to 0.90 V at ss_hot. The weak pull-up of the up dump driver was trimmed from 1 µm to 0.8 µm to centre
the offset. The same design deck gave these lags of zero net charge.

| corner | 0.65 V | 0.72 V | 0.85 V |
|---|---|---|---|
| tt | −7.3 ps | −3.4 ps | +7.9 ps |
| ss_hot | −7.6 ps | −3.9 ps | +9.6 ps |
| ff_cold | −9.7 ps | −6.2 ps | +2.9 ps |

The pump bench at ss_hot (`python3 -m lisle.hand pump --corner ss_hot`, schematic, VCO level and filter on
VCTRL) gave −11.5 ps at 0.65 V, −8.8 ps at 0.72 V, +2.4 ps at 0.85 V and −10.0 ps at the 0.696 V preset, about
4 ps lower than the design deck. The row is missed at 0.65 V by 1.5 ps. A pull-up of 0.7 µm moved the design
deck's figure at tt and 0.72 V by +4.0 ps and would centre the bench figures, but it was not run in the bench.
