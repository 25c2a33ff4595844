# Layout: transistor generator options and the first DRC run

The first drawing of `allpass` used the kit's Magic transistor generator with gate contacts on the top side only (`botc 0`), a via from the gate contact to metal2 (`viagate 100`) and the generator's own via1 and metal2 on every source and drain stripe. The idea was to leave the bottom side free for the source bar and carry the gate out on the generator's metal2 strip.

The KLayout deck of the kit reported 562 errors on the single stage:

| Rule | Count | Where |
|---|---|---|
| pSD.j (pSD space to NFET gate, 0.30 µm) | 136 | bottom guard ring of every NMOS, one per finger |
| pSD.i (pSD enclosure of PFET gate, 0.30 µm) | 24 | bottom guard ring of every PMOS |
| M2.b (Metal2 space, 0.21 µm) | 204 | gate metal2 pads against the stripe ends at L = 0.5 and 1 µm |
| M3.c1 (Metal3 endcap on Via2) | 105 | drain via2 in a 0.2 µm metal3 line |
| V1.c and V1.c1 (Metal1 enclosure of Via1) | 93 | the 0.2 µm body stack on the guard ring |

## Cause

With `botc 0` the generator pulls the bottom guard ring up to the gate ends, so the implant of the ring comes within 0.3 µm of the gates. With `viagate 100` at L of 0.5 µm and more, the gate pads on metal2 sit 0.15 µm from the metal2 of the stripes. Both are generator behaviour and not fixed by placement.

## Fix

Every transistor is now generated in metal1 alone (`topc 1 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 1`), the combination that an earlier one-device probe had passed. We add our own cuts:

- drains take via1 and via2 at the stripe centre and rise on a 0.26 µm metal3 line to a bar above the device;
- sources take via1 at the stripe centre and fall on metal2 to a bar below;
- the gate takes one via1 on the top strip (metal1 pad 0.30 by 0.21 µm, which keeps 0.185 µm to the stripes and the ring) and leaves to the left on metal2;
- the body stack on the ring is 0.3 µm wide, to clear the last stripe by 0.21 µm.

Pads of metal2 and metal3 are at least 0.26 by 0.6 µm to meet the 0.144 µm² area rule, and single-finger devices get a wider metal1 pad on their bottom gate contact for the 0.09 µm² rule. After these changes the stage and the three-stage line have no DRC error in the kit deck.
