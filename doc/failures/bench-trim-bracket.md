# Trim searches left their brackets

## What failed

The first full sign-off run gave no value for three of 30 trim samples. Sample 1 had an untuned threshold of 2350 e, so its code clipped at 0, and at 80 C its tuned threshold lay below the narrow bracket of 1350 to 1650 e.

## Cause

The untuned spread was then about 400 e, and the narrow searches (1500 e +- 150 e) and the untuned bracket (600 to 3000 e) assumed much less.

## Fix

The untuned search covers 300 to 3500 e. The tuned searches start at 1500 e +- 300 e and fall back to 200 to 3500 e for a sample that drifts further, so an outlier still gives its real threshold. The check of the chosen code is skipped for a clipped code, whose threshold can't reach the target. A sample now takes 28 transients (about 30 s of one core).
