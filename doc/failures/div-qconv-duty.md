# Converter duty set by an inverter threshold

## Seen
With the mirror stage driving a ratioed inverter directly, every lane output ran at 65 % duty in the quad
bench at tt (64.9 % at 7.84 GHz, 65.8 % at 8.16 GHz). Changing the inverter's PMOS from 4 um to 6 um moved the
duty of the converter alone from 58 % to 25 % at tt and stopped it at ss_hot.

## Cause
The mirror output swings only about 0.5 V around a level set by the PMOS Vsg, so the duty followed the
difference between that level and the inverter threshold, which moves with every corner.

## Fix
The mirror output is AC-coupled (40 fF cap_cmim) into an inverter held at its own threshold by a 10 k rppd
feedback resistor, followed by three more inverters. The duty is 51.6 to 51.7 % in the quad bench at tt and
50.5 % at ff_cold (schematic). Rising and falling edges both still come from the converter's own input
crossing. With the present drivers and the wider first inverters the duty is 51.5 to 51.7 % at tt and 52.4 to
53.3 % at ss_hot (quad bench, schematic).
