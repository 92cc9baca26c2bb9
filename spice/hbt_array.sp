* hbt_array, the cascode stage's transistor row

* CE CE REF CE CE in one row, each CB upside down in the row above its CE
* pins: in CE bases, m1..m4 CE-CB nodes, out CB collectors, bcb CB bases,
* e1..e4 CE emitters, iref_c iref_b iref_e the mirror reference, vss substrate
.subckt hbt_array in m1 m2 m3 m4 out bcb e1 e2 e3 e4 iref_c iref_b iref_e vss

* common-emitter units, one emitter each so every unit has its own R_E and bypass
xce1 m1 in e1 vss npn13G2 Nx=1 $ 1.5 mA, near the fT peak; outer left of the row
xce2 m2 in e2 vss npn13G2 Nx=1 $ 1.5 mA; inner left, beside the reference
xce3 m3 in e3 vss npn13G2 Nx=1 $ 1.5 mA; inner right, beside the reference
xce4 m4 in e4 vss npn13G2 Nx=1 $ 1.5 mA; outer right of the row

* mirror reference at the row's centre, common-centroid with the CE units
xref iref_c iref_b iref_e vss npn13G2 Nx=1 $ same emitter as a CE unit, so N = 4 at equal density

* common-base units, each one row above its CE so the CE-CB strap stays short
* Upside down, each puts its base under the bcb bus at the top edge, so that
* no stub is left in series with Lb.
xcb1 out bcb m1 vss npn13G2 Nx=1 $ above xce1
xcb2 out bcb m2 vss npn13G2 Nx=1 $ above xce2
xcb3 out bcb m3 vss npn13G2 Nx=1 $ above xce3
xcb4 out bcb m4 vss npn13G2 Nx=1 $ above xce4

.ends hbt_array
