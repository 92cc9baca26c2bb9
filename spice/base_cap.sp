* base_cap, half of a stage's C_B

* Two plates in a column, each fed straight from the cell's right edge, where
* Lb's fork bar lands; a stage sets one on each side of hbt_array, so its
* four plates give the 0.6 pF of C_B with a short feed each.
.subckt base_cap cbt1 cbt2 vss

xcbp1 cbt1 vss vss cap_rfcmim w=10u l=10u wfeed=8u $ 150 fF, upper plate; feed as wide as the fork bar
xcbp2 cbt2 vss vss cap_rfcmim w=10u l=10u wfeed=8u $ 150 fF, lower plate

.ends base_cap
