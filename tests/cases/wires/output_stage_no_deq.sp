* The made-up output section without its de-Q resistor's feeds
.subckt output_stage b2 out vss
xcore2 b2 out vss cascode_core lb_len={5*lb_scale} mdec_len=52.00 div_len=11.00
xofeed c2 t2 vss lumped_line len=32.53 z0=84 q=30 eeff=3.30
xload2a t2 n2a vss lumped_line len=20.00 z0=50 q=30 eeff=3.44
xload2b n2a n2b vss lumped_line len=105.00 z0=50 q=30 eeff=3.44
xload2c n2b top2 vss lumped_line len=30.00 z0=50 q=30 eeff=3.44
xrdeq n2b n2a vss deq
.ends output_stage
