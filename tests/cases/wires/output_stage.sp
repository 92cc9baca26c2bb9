* Lb lines of a made-up output section
.subckt output_stage b2 out vss
xcore2 b2 out vss cascode_core lb_len={5*lb_scale}
.ends output_stage
