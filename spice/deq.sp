* deq, the de-Q resistor across stage 2's load stub

* It lies from the output tee t2 (a) to the load top top2 (b), across the
* load stub Lload2, and carries no DC.
.subckt deq a b vss

xr a b vss rppd w=0.5u l=5.9u $ 3.2 kohm: holds |S22| below 1 where the macro has gain at the fast corners, so in-band mu rises from 1.04 to 1.07 at fast_cold

.ends deq
