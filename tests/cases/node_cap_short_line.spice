* A capacitor without its value
.subckt hbt_array m1 vss
C1 m1 vss
.ends hbt_array
