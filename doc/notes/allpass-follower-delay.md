# All-pass stage: follower delay

The stage delay at the best tune code reads 89 to 99 ps from the schematic in the three-stage bench, against 72 to 88 ps. The core alone peaks near 1/ω (about 70 to 80 ps), and the follower with its coupling capacitor adds 18 to 20 ps on top, so no tune code can bring the stage back into the window.

The follower runs at 1.5 mA with its body at vss, so gm + gmb is about 15 mS. Its load is the 150 fF tap stand-in plus the next core's input, which at ωτ = 1 looks like C_F in parallel with about g·A, so the output pole sits near 8 GHz. The same pole costs gain: the follower gives 0.65 to 0.69 and the stage gate to gate 0.45 to 0.49, against 0.85.

What we did:
- R_S was bypassed with 300 fF (`CS`), which gives the pair's transconductance a phase lead near 2 GHz. It took about 5 ps off the peak delay and raised the core gain.
- The fixed C_F was cut to 30 fF, so that code 0 stays under ωτ = 0.76 with the follower lag included.

What is still open:
- The peak delay needs another 5 to 11 ps. The follower would need roughly twice its current, or a load at least a third lower, to get there. Both need current or load that the budget does not have.
