# Bias unit current spreads with temperature and resistor corner

## What failed

The operating-point testbench of the bias block, with the line loads of the other blocks, gave the unit current in an `nbias` copy as follows. The target was 250 nA within about 10 % at every corner.

| Corner | Iu (nA) | Change |
|---|---|---|
| tt | 253 | +1 % |
| ss_cold | 190 | -24 % |
| ss_hot | 252 | +1 % |
| ff_hot | 327 | +31 % |

## Cause

The reference is a constant-gm beta multiplier, so the gm of every copy is set by the resistor (gm x R = 1.42 within 1.5 % at all four corners). A weak-inversion device has gm = Iu / (n UT), so Iu follows absolute temperature and the inverse of the resistor. From 27 C to -40 C that is -22 %, and the slow resistor corner (high sheet resistance) adds about -12 %. At ff_hot the low resistor corner and 80 C add up the other way. The unit diode sits in moderate inversion, which trims the spread a little but cannot remove it. A 10 % window and a constant gm cannot both be met over -40 C to 80 C.

## Fix

None in the circuit. The constant gm is kept because the trim step and the stage-1 gain depend on it. Every block that copies `nbias` or `pbias` must be checked for headroom with 190 nA at ss_cold and 327 nA at ff_hot. If a block needs a flat current instead, it must take it from `iref` or from a separate reference with a CTAT part, and the trim-step argument must then be redone.
