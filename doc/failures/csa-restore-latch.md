# Restore loop stuck with vout at the rail

## What failed

A restore loop whose PMOS restore source fed `in` directly, driven from a drain of the sense pair, had a second operating point at ss_cold and ss_hot with 10 nA of leakage: `vout` at the rail and the restore source carrying 0.01 nA.

## Cause

With `vout` at the rail the common source of the sense pair rides up with `vout`, so the pair's drain cannot pull the restore gate below about 1.1 V. At 1.62 V the restore source then stays too weak to bring `vout` down.

## Fix

The restore device is an NMOS sink in the return source's diode, and both sides of the sense pair reach it through mirrors whose outputs swing to either rail. With `vout` high the restore gate rises to the supply, so the restore current is at its largest.
