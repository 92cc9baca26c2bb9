* Lb lines, damping wires, Cc feeds and bias wires of a made-up input section
.subckt input_stage in b2 vss
xcore1 in c1 vss cascode_core lb_len={36*lb_scale} mdec_len=40.00 div_len=11.00
xdwl bcb1 dal vss lumped_line len={36.68*lb_scale} z0=80 q=20
xdwr bcbr1 dar vss lumped_line len={36.68*lb_scale} z0=80 q=20
xoutcc c1 c1cc vss lumped_line len=2.75 z0=80 q=30
xinterstage ccb b2 vss lumped_line len=1.4 z0=66 q=20
.ends input_stage
