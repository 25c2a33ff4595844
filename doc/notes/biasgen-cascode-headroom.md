# biasgen: loop amplifier cascode collapsed at the higher vbg

## What failed
After vbg was raised to 0.85 V, the loop gain fell to 17 to 22 dB and the core gR_L moved with the corner more than it did with a fixed tail current. At slow_hot the loop settled at 0.72 mA and gR_L = 1.19, with 5 mV left between `x` and `y`.

## Cause
The NMOS output cascode MA10 took its gate from vbg. Its source `no` followed at about 0.41 V, only 30 to 40 mV below `rpo`, so MA10 sat in deep triode and the output resistance fell. The residual input voltage then depended on where `rpo` had to sit, which differs by corner.

Lowering the test step to 25 mV to reduce compression in the replica made it worse, because the same residual is a larger share of the smaller comparison signal.

## Fix
MA10 now has its own gate bias `nk` (10 uA into a copy of MA10 over a 22k rppd), which puts `no` near 0.2 V whatever vbg is. The test step is back at 50 mV. The loop gain is 34 to 46 dB and the core gR_L stays within -1.5 % and +2.8 % of its tt value.
