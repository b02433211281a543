# Single-stage converter without headroom

## Seen
The first qconv was one NMOS pair with a PMOS mirror load and a resistor tail, followed by inverters. In the
quad bench at tt every lane output stayed at 1.2 V. A DC sweep of the converter alone showed a gain of 0.3
from the inputs to the mirror output.

## Cause
The CML routes sit at a common mode of about 1.1 V, so the pair's sources sat at 0.43 V while the mirror held
its drains at 0.45 V. The pair worked in deep triode.

## Fix
A resistively loaded preamplifier now takes the CML input and drops the common mode to about 0.9 V for the
mirror stage, whose pair then has about 0.3 V across it.
