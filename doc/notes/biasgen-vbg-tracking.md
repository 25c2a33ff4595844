# biasgen: vbg fell as the loop raised the tail current

## What failed
In an open-loop sweep of vbn, vbg dropped as vbn rose. The replica tails left saturation, the replica gain rose well above the degenerated value, and gR_L became a poor measure of the core.

## Cause
The vbg pair copy was fed a fixed 25 uA from vbp while its tail copy sat on vbn. More tail current drove the tail copy deeper into triode, so vbg fell exactly when the core tails needed more headroom.

## Fix
MV copies the tail current into the MP6 diode, and MP4 feeds the pair copy with 1.25 times that current. The tail copy (MG2, twice the width) stays at the same point on its triode edge, and vbg now rises with the loop current.
