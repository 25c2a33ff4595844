# biasgen: vbt sink current fell at slow_cold

## What failed
The first vbt branch used a 4u/0.5u sink mirrored from the iref diode. At slow_cold vbt was 0.253 V against 0.223 V for the tap's rule.

## Cause
At L = 0.5 um the NMOS current rises about 14 % from Vds = 0.25 V to 0.45 V. With vbt near 0.25 V the sink carried 17.3 uA, and the drop across RT fell with it.

## Fix
The sink (MNT) and its diode (MND) are now 4u/2u, fed with 20 uA from the vbp diode through MP9. At L = 2 um the current is flat from 0.1 V up. RT was then set to 14.8k, which centres the remaining spread (rppd corners and the mirror from vbp) on the targets. vbt is within 21 mV of the rule at all four corners.
