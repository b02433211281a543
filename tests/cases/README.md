# Test cases

These inputs were written by the project for the measurement tests.

| file | contents |
|---|---|
| sine_4ghz.txt | A 4 GHz sine (0.6 V common mode, 0.4 V amplitude) over 2 ns, sampled at uneven steps of 4 to 8 ps with a fixed seed, in the ngspice `wrdata` layout with vector names. Its frequency is 4 GHz at the 0.6 V level. |
| sine_4ghz_truncated.txt | The first half of the same table, with its last row cut after the time value. Reading or measuring it must fail. |
| plant_tt.json, plant_ss_hot.json, plant_ff_cold.json | Loop parameters for the logic bench, one file a corner, written by `python3 model/make_plants.py` (each file's `generated_by` key says how). They are made from the first cut's figures (band step about 0.25 %, 16 % span, about 0.8 % well tuning, KVCO 215 to 511 MHz/V), not yet from the repaired blocks' measured tables. They serve the pytest cases and the logic bench only, because the model bench runs the same cases on the plant that it measures at each corner. |
| fingers.spice | A small extraction in the form that Magic writes: three fingers of one NMOS (drain and source swapped in one), a PMOS of one finger, devices that differ only in length or in drain, a resistor and wire capacitors. The finger join of the drawn cells is tested on it. |
