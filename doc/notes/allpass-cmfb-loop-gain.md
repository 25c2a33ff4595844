# All-pass stage: CMFB loop gain

Tian's double injection between `cmo` and `cmg` of stage 2 shows a loop gain that never reaches 0 dB, so there is no crossover and no phase margin. The peak is -16.8 dB at `tt`, -20.1 dB at `slow_hot` and -12.3 dB at `slow_cold` (schematic).

The CMFB input pair has its gates at the drain common mode (0.95 V) and its sources near 0.45 V, while the PMOS mirror diode holds its drains at 0.54 V, so both input devices sit at the edge of triode with about 90 mV across them. The trim devices also carry only a small share of the drain current. R_L sets the common mode on its own, which leaves -0.5 mV of error at `tt`, -4.9 mV at `slow_cold` and -15 mV at `slow_hot`.

A wider mirror (40 µm) raised the peak only to -5 dB. The amplifier needs its own rework, for example a PMOS input pair or a larger trim share of the drain current. This was not done here.
