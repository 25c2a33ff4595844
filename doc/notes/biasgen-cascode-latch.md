# biasgen: loop amplifier held off by its own cascode bias

## What failed
After cascodes were added to the loop amplifier output, both supply ramps ended with vbn at 0.04 V.

## Cause
The PMOS cascode gate was taken from `vbgs`, the source node of the vbg pair copy. That branch carries current only once the loop has raised vbn. With vbn at 0 V the node floated up near vbg, the cascode stayed off and nothing could pull `rpo` up.

## Fix
The cascode gate (`pc`) now comes from 10 uA of the reference into a 20k rppd, about 0.23 V at tt. It depends on iref alone.
