# Idle current of 10.5 uA from a latch at its midpoint

## What failed

An operating point of the channel at tt drew 10.5 uA, 1.5 uA more than before, with the arming latch of the power-up circuit at 0.69 V.

## Cause

With no hit and no start-up pulse, neither input of a cross-coupled latch is active, and the operating point is free to land on its metastable solution. A transient from there stays put, so a bench that takes the idle current after an operating point would read it too.

## Fix

The arming is a timer node instead: the start-up pulse charges `armed_n`, one filter tail unit discharges it in about 20 us, and at rest it sits at ground. The flag's clear path (`hit` low and armed) is then active at rest, so the flag has one solution. The idle current at tt is 9.06 uA.
