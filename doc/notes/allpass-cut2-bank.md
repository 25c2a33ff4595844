# All-pass stage, second cut: bank without drain loads

Each bank segment is a gate plate and a drain plate (3 and 1.5 times the segment value) with an NMOS switch between them, and both middle nodes are held at vss through rhigh so that every switch sees the full tune level as gate drive at `slow_cold`. Segments step by 20 fF of C_F, and the fixed C_F is 63 fF of MIM plus the pair's own gate-drain overlap. Switches are 1, 2, 4 and 8 µm, so that an off segment costs its switch junction and overlap at the drain and at the gate. From the switch's operating-point values that is about 1 fF per µm, or 8 fF for the largest.

We did not give the segments a matching drain load. The fixed part of C_p (follower input, trim device, pair junction, off switches and wire) is 60 to 70 fF, which is about two thirds of C_F at code 0. A drain load in that ratio would raise C_p at the tuned code to about 130 fF and bring C_F/(C_F + C_p) near 0.6, and the stage would fall far below 0.65 gate to gate. Without drain loads C_F/(C_F + C_p) rises from about 0.6 at code 0 to about 0.84 at code 15, while the replica holds one ratio. At the tuned code the zero and the pole then differ by 4 to 23 % over the corners, and the stage gain at 1.75 and 2.25 GHz stays within 0.2 dB of its gain at 2 GHz at every corner.

By that estimate every off segment stays within 10 fF at the drain and at the gate, but C_p at the tuned code is 70 to 73 fF against the 50 fF of the plan. The follower input (the gate-drain overlap of `MF` and its Miller share) is the largest single part.
