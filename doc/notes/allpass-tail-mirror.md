# All-pass stage: tail mirror fingers

The first core tails (W = 80u in 8 fingers) carried 0.99 mA instead of 0.8 mA from the 2u reference, because the narrow-width shift of the threshold differs between 2u and 10u fingers. Every mirrored device now uses 2u fingers like its reference (core tails ng = 40, follower tails ng = 75, CMFB tail ng = 7). The core tail then reads 0.73 mA at `tt`, where the lower figure comes from its smaller drain voltage.
