* Pad feed, tee feed and stub of a made-up input network
.subckt match_in rfin b1 vss
xpadfeed rfin tee vss lumped_line len=37.50 z0=50 q=30 eeff=3.44
xstub tee vss vss lumped_line len=84.00 z0=50 q=30 eeff=3.44
xteefeed tee ba vss lumped_line len=7.50 z0=50 q=30 eeff=3.44
.ends match_in
