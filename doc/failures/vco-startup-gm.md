# VCO: start-up gain short of three at ss_hot

## Seen
The pair's gm at its DC point was checked against 2/Rp of the loaded tank (tank impedance from an AC run with
the tail off, gm from the operating point, schematic, design deck). At ss_hot, WELL 0.9 V and band 63 (the
lowest Rp), the pair of 96 um gave gm = 13.4 mS against Rp = 268 ohm differential, a small-signal loop gain
of 1.79. The plan asks for 3.

## Cause
With CS held near 0.8 V and the gates at the coil's DC level (0 V), the pair runs at Vsg = 0.8 V, where the
kit's lv PMOS gives gm/Id of only 4.4 to 5.6. The plan's 20 mS at 2.5 mA a device would need gm/Id = 8.
An exact 1/48 replica of the pair ties the tail current to the pair width, so a wider pair also means a
larger current, a voltage-limited swing and a higher CS at ff_cold.

## Fix
The replica pair device is no longer 1/48 of the core pair. It is 2.4 um wide and sets the tail current,
and the core pair is 224 um a device, so the core runs at a lower Vsg and a higher gm/Id than the replica.
The same check now gives gm = 19.3 mS, Rp = 243 ohm and a loop gain of 2.35. The factor of 3 is not met.
It would take about 25 % more tail current, which ff_cold cannot afford (see the note on forward bias at
ff_cold).
