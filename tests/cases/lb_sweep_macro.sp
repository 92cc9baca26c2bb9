* Two stages with unequal base inductances

.subckt two_stages b1 b2 gnd
xlb1 bcb1 cbt1 lumped_l l={2.1p*lb_scale} q=20
xload1 c1 top1 gnd lumped_line len=123 z0=50 q=30
xlb2 bcb2 cbt2 lumped_l l={2.3p*lb_scale} q=20
xload2 c2 top2 gnd lumped_line len=212 z0=50 q=30
xload3a c3 n3 gnd lumped_line len=200 z0=50 q=30
xload3b n3 top3 gnd lumped_line len=12 z0=50 q=30
xlb3 bcb3 cbt3 lumped_l l=2.3e-12 q=20
xlb4 bcb4 cbt4 lumped_l q=20
xcore5 b5 c5 bcb5 cbt5 top5 vcc ib5 gnd stage lb_len={10*lb_scale}
.ends two_stages
