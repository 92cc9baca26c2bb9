* Known capacitances for node_cap
* m1 carries 0.5 + 0.3 + 0.2 = 1.0 fF, m2 carries 0.2 + 0.9 + 0.1 = 1.2 fF;
* the coupling C3 counts on both, and the other subcircuit is not read.
.subckt other m1 m2 vss
C1 m1 vss 9f
.ends other
.subckt hbt_array m1 m2 out in e1 vss
X1 m1 in e1 vss npn13g2 nx=1
C1 m1 vss 0.5f
C2 m1 out 3e-16
C3 m2 m1 2E-16
C4 M2 vss 0.9f
C5 out vss 5f
C6 m2
+ out 1e-16
C7 m1 m1 4f
.ends hbt_array
