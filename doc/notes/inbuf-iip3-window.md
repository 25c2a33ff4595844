# inbuf: IIP3 depended on the tone level

## What failed
The bench read an IIP3 of 16.5 dBm with -10 dBm tones but 7 to 10 dBm with -20 dBm tones. A real third-order product would give the same figure at both levels.

## Cause
`linearize` keeps both end points of the 20 ns window. The sums behind each DFT bin then cover one sample more than a whole number of periods, so the fundamentals leak into the IM3 bins at about -90 dBc.

## Fix
The last sample is dropped before the sums. The result no longer depends on the level: 16.9 dBm at -30 dBm tones and 16.4 dBm at -10 dBm (tt).
