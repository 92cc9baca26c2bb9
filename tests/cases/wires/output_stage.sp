* Lb lines, out feed, load stub, de-Q feeds and bias wires of a made-up output section
.subckt output_stage b2 out vss
xcore2 b2 out vss cascode_core lb_len={5*lb_scale} mdec_len=52.00 div_len=11.00
xofeed c2 t2 vss lumped_line len=32.53 z0=84 q=30 eeff=3.30
xload2a t2 n2a vss lumped_line len=20.00 z0=50 q=30 eeff=3.44
xload2b n2a n2b vss lumped_line len=105.00 z0=50 q=30 eeff=3.44
xload2c n2b top2 vss lumped_line len=30.00 z0=50 q=30 eeff=3.44
xrdeq dqa n2a vss deq
xdqf dqa n2b vss lumped_line len=80.00 z0=110 q=30 eeff=3.0
.ends output_stage
