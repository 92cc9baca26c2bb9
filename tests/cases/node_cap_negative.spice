* A negative capacitor
.subckt hbt_array m1 vss
C1 m1 vss -0.5f
.ends hbt_array
