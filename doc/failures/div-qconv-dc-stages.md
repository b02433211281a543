# DC-coupled stages after the self-biased converter stages

## Seen
To restore CMOS levels at ss_hot, DC-coupled inverters were placed after the AC-coupled self-biased stages
and tried in the converter mismatch deck (schematic, 20 instances, seed 17, 4.08 GHz, 0.5 V p-p a side):

| chain (n/p um, AC = coupled and self-biased) | corner | edge sigma | duty |
|---|---|---|---|
| AC 2/4, AC 2/4, AC 2/4, DC 4/8 | tt | 2.21 ps | 45 to 48 % |
| same | ss_hot | edges missing | 20 to 44 % |
| AC 2/4, DC 2/4, AC 2/4, DC 3/6, AC 6/9 | tt | 1.69 ps | 51 to 53 % |
| same | ss_hot | 4.23 ps | 32 to 46 % |
| AC 2/4, AC 2/4, AC 3/6, AC 4/6, DC 6/9 | ss_hot | edges missing | 36 to 55 % (first 12 outputs) |
| CML preamp 8/0.3 um, AC 2/4, AC 2/4, AC 2/4, DC 4/8 | tt | 1.84 ps | 47 to 50 % |
| same | ss_hot | edges missing | 26 to 44 % |
| CML preamp 8/0.3 um, AC 3/6, DC 3/6, DC 2/4, DC 4/8 | tt | 2.19 ps | 41 to 46 % |

Those run at ss_hot without mismatch swung close to rail to rail.

## Cause
A self-biased stage swings about 0.5 V p-p around its own trip point at ss_hot. The DC-coupled inverter after it
compares that swing with its own trip point, which differs by the random threshold mismatch of both stages
(about 5 mV), on a slope of about 4 to 6 mV/ps. Each DC stage also multiplies the offset it receives by its
own gain, so two DC stages in a row switch off centre at every corner.

## Attempt/Fix
The converter keeps every stage AC-coupled and self-biased.

## Status
Not kept. The levels at ss_hot are recorded in the note on the ss_hot levels.
