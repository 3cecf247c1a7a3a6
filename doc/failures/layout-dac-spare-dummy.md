# Dummy on a signal's gate band kept by LVS

## What failed

A test cell of three units under one gate band on a signal net (`in`), one of them meant as a dummy
with its source and drain tied to `vssa`, failed `signoff extract`: "nfet_01v8: 3 in the layout, 2 in
the schematic", with the extra device's gate on `in`. The trim DAC was about to be drawn the same way,
with its spare slot and end dummies under the `iref` band.

## Cause

LVS drops a dummy only when its gate, source and drain are on one net. A device whose gate sits on the
shared band and whose source and drain sit on a rail is a real transistor to LVS, and the schematic has no
such device. The bias mirror's dummies have their own gate stubs tied to the rail, but a band unbroken
across 0.27 um gaps gives a dummy no gate of its own.

## Fix

The trim DAC's end dummies and its spare slot keep the band's gate and tie their source and drain to
`iref` on li1, the end dummies to the band contact beside them and the spare to the `iref` track. The same
test cell with that tie matched, and the DAC leaf matched with 44 devices, the 4 end dummies and the spare
dropped.
