# All-pass stage: bank switch drive

A switch between a C_F segment and the core drain sits at the drain common mode (vdd - 0.25 V). At `slow_cold` an NMOS there does not conduct, and a PMOS gives about 4.5 kohm·um. To keep the series RC of the largest segment near 3 ps, the PMOS switches added about 50 fF of junction to every drain, which alone pushed code 0 above ωτ = 1.

Each bank segment is now two MIM capacitors in series with an NMOS switch between them, and both middle nodes are held at vss through rhigh. The switch then has the full supply as gate drive (about 0.8 kohm·um at `slow_cold`), and the off segment leaves only its small middle-node junction on the drain. The gate-side plate is three times the segment value and the drain-side plate one and a half times, so that most of the switch junction loads the gate side.
