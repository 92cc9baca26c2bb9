* Block feed, series line, stub and pad feed of a made-up output network
.subckt match_out t2 rfout vss
xbfeed t2 ba vss lumped_line len=7.50 z0=50 q=30 eeff=3.44
xline mid tee vss lumped_line len=106.00 z0=50 q=30 eeff=3.44
xstub tee vss vss lumped_line len=80.00 z0=50 q=30 eeff=3.44
xpadfeed tee rfout vss lumped_line len=36.00 z0=50 q=30 eeff=3.44
.ends match_out
