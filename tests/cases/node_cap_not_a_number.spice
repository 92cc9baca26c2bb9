* A capacitor whose value is no number
.subckt hbt_array m1 vss
C1 m1 vss 0.5f
C2 m1 vss zero
.ends hbt_array
