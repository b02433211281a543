# VCO: bands measured before the bank had settled

## Seen
The first vco bench stepped the bands in binary order with 1 ns of settling and 1 ns of measurement
(tt, WELL 0.68 V, schematic). Band 32, reached from band 31, read 6 % high in the first nanosecond and
still drifted by 290 ppm in the second. In a later version, band 48 reached from band 16 read 8.16 GHz
where it settles at 7.62 GHz.

## Cause
Two effects added up. The off nodes of a cleared bit are pulled up quickly to about VDD - Vth by the
NMOS pull-up, and then finish charging through the 20 kohm bias resistors (4 ns for bit 4). A set bit
waited about 0.7 ns for the bank's own inverters (sg13g2_inv_1 and sg13g2_inv_4) to drive the switch
and pull-up gates.

## Fix
- Every bank node has an NMOS pull-down gated by the switch gate, and the bias resistors are 10 kohm.
- Bits 3 to 5 are driven by sg13g2_inv_2 to sg13g2_inv_8.
- The bench steps the bands in Gray order, so that one bit changes at a time, and it waits longer
  after a large bit changes (0.2 ns for bit 0 up to 6.4 ns for bit 5).

After the fix the two halves of every measuring window agree within 73 ppm (tt, WELL 0.68 V, all 64 bands).
