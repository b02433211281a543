# Quad bench run time

## Seen
Each quad bench run simulates 11.5 ns at a 1 ps step, and took 51 to 67 s of CPU in hand runs at tt, ss_hot
and ff_cold (schematic, commit 8a12b8f). signoff runs it 26 times: both band edges at three corners and the
upper edge in 20 mismatch samples at tt, about 1400 s in all.

## Attempts
| change | result |
|---|---|
| `.options klu` | 50.5 s against 51 s of CPU at tt, 8.16 GHz, every figure the same: not kept |
| measure earlier in the same run | the quadrature error at tt, 8.16 GHz, read over 3 ns windows ending at 7.5, 9, 10.5 and 11.5 ns, was 0.146, 0.059, 0.029 and 0.019 deg, so it still settles at the end of the run: not kept |
| step 2 ps | 26.6 s, quadrature error 0.0002 deg from 1 ps at tt and 0.0017 deg in mismatch sample 1 |
| step 1.5 ps | 34.8 s, quadrature error 0.0001 deg from 1 ps at tt |
| step 3 ps | 18 to 22 s at every corner and sample tried, kept |

At 3 ps against 1 ps, the runs at both band edges at tt, ss_hot and ff_cold and mismatch samples 1 and 2 at tt
moved every lane spacing by at most 0.0095 deg and the quadrature error by at most 0.0063 deg, the duty by at
most 0.0073 %, the chain delay by 0.18 to 0.20 ps, the route swing by at most 0.72 mV and each block's power
by at most 0.003 mW.

## Cause
The lane outputs rise in about 33 ps (20 to 80 %), so linear interpolation between 3 ps time points places an
edge to within a few femtoseconds. On a known clock with 29 ps edges sampled every 3 ps the spacing reads at
most 0.0033 deg off, against 0.00002 deg at 2 ps. The error that remains at the end of the run is set by the
slow settling of the divider's coupling capacitors, not by the step.

## Status
The quad bench runs at 3 ps. The model bench's divider delay, which uses the same simulation, moves by about
0.2 ps with it.
