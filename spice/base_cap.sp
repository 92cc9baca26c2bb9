* base_cap, the common-base units' RF ground C_B

* four plates fed from one point keep C_B's own feed near 2 pH, which adds to Lb
.subckt base_cap cbt vss

xcbp1 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u $ 150 fF of the 0.6 pF, lower left
xcbp2 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u $ 150 fF, lower right
xcbp3 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u $ 150 fF, upper left
xcbp4 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u $ 150 fF, upper right

.ends base_cap
