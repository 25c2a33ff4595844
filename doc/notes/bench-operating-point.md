# Benches: operating points of the whole canceller

Every operating point of the whole canceller went through dynamic gmin stepping and took about 2.7 s, so the 508 code states of `gm` would have taken about 23 minutes a corner. The block benches showed the same on the tap alone, and neither larger iteration limits nor source stepping helped.

Each command bench now runs one operating point at code zero first and passes every node voltage of it as a `.nodeset` card to its later decks. Newton then converges directly, at about 0.5 s a state, and the results of the first four tune states were the same to six digits. The cards only steer convergence. The start-up bench still ramps the supply from zero, which is what shows a wrong stable state.
