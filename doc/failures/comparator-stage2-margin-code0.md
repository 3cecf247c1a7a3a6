# Comparator stage 2 under 60 degrees at code 0 in the merged channel

## What failed

The loop bench on the merged channel's schematic gave a stage-2 phase margin of 54.4 deg at tt, 57.2 deg at ss_cold and 55.9 deg at ff_hot at code 0 (limit 60 deg), with the loop crossing unity at 16 to 27 MHz. With the old layout's wire loads added to the comparator as capacitors it fell to 49.7 deg.

## Cause

At code 0 the follower carries only the sink that the range setting leaves on `sum`, 49 nA at tt, so its source conductance is about 2 uS. The decision node held about 14 fF of devices, 4.4 fF of it the amplifier's gate, so the follower's pole sat close to the loop's crossing. XCdrive had been sized when the code 0 sink was larger.

## Fix

The amplifier is now w=2 l=0.15 (1.1 fF of gate), the pair, the cascode and the follower share their drains on the decision node, and the drawn decision node carries 3.1 fF of wire. XCdrive (2.5 by 2.5 um) with the 5.5 fF of drive's wiring gives a worst stage-2 margin of 62.1 deg on the extracted comparator (ss_cold, code 0) and 61.2 deg on the schematic (tt, code 0).
