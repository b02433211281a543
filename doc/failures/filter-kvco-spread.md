# Loop filter against the first cut's KVCO spread

## Seen
The filter was first chosen on the first-cut figures (the plant files in tests/cases, made by
`python3 model/make_plants.py`), with Icp at 140 µA and the passives at their corners. For R1 9.0 kΩ,
C1 24 pF and 0.2 pF of MIM in C2, `python3 model/filter_sweep.py tests/cases/plant_*.json --values 9e3
24e-12 0.2e-12` gives these model figures:

| corner | KVCO at the lock points (MHz/V) | bandwidth (MHz) | least phase margin (deg) |
|---|---|---|---|
| tt | 257–374 | 2.40–3.31 | 61.7 |
| ss_hot | 360–523 | 3.18–4.61 | 67.9 |
| ff_cold | 186–273 | 1.98–2.63 | 52.4 |

The bandwidth at ss_hot lies above 4.5 MHz, which leaves 10 % of margin under the specification's
5 MHz. No filter in the sweep (R1 8–14 kΩ, C1 18–24 pF, MIM 0–0.45 pF) meets both margins with MIM in
C2.

## Cause
The lock points span 186–523 MHz/V (2.8×) over bands and corners. A fixed Icp and one R1 cover about
2.1–2.3× once the passives move by ±10 %. The low-gain bands at ff_cold set the phase margin and the
high-gain bands at ss_hot set the bandwidth, so R1 cannot move either way.

## Fix
The VCO's flatter KVCO fixes it without a change to the filter. The model bench (schematic,
`python3 -m lisle.hand model --corner CORNER`) gives these figures with the same filter:

| corner | KVCO (MHz/V) | bandwidth (MHz) | least phase margin (deg) | well (pF) |
|---|---|---|---|---|
| tt | 216–324 | 2.15–3.03 | 56.9 | 1.05 |
| ss_hot | 259–430 | 2.38–3.87 | 61.7 | 1.12 |

At ff_cold the bench stops because the VCO table at 0.8 V reads above the 0.9 V point in bands 26 to
34 (band 28: 8.133, 8.218 and 8.179 GHz at 0.7, 0.8 and 0.9 V), so KVCO is negative at some lock
points. Without the 0.8 V column the same plant gives 193–266 MHz/V, 2.13–2.74 MHz and 52.5°. That
last figure is an estimate and is still open. R1 9.75 kΩ with 0.1 pF of MIM would raise the least phase
margin to about 55.5° and keep the bandwidth at 2.22–4.20 MHz on the same plants.

## Seen again, and the second fix
The clean-clone CI run of 1020700 (model bench, block figures from the schematic) gave a least phase
margin of 51.87° at ff_cold (band 47 at 0.90 V, the lowest loop gain), under the project's own 52°, with
56.5° at tt and 61.5° at ss_hot. `python3 model/filter_sweep.py` on that run's three plant.json files,
with the filter unchanged, gives 52.1° at ff_cold, close to the bench. On the same plants R1 9.75 kΩ
(C1 24 pF and 0.2 pF of MIM in C2 unchanged) gives 54.6° at ff_cold, 58.9° at tt and 62.9° at ss_hot,
with the bandwidth at 2.20–2.89, 2.24–3.22 and 2.56–4.24 MHz, inside 1.65–4.5 MHz. R1 is now 37.45 µm
long (9.75 kΩ at typical). These figures are the sweep's. The model bench in the clean-clone CI run of
417910a gives 58.7°, 62.8° and 54.4° at tt, ss_hot and ff_cold, with the bandwidth at 2.24–3.20,
2.55–4.21 and 2.20–2.89 MHz.
