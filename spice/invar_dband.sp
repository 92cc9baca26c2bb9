* invar_dband, 140 GHz low-noise amplifier

.include match_in.sp
.include match_out.sp
.include cascode_core.sp
.include bus_damp_feed.sp
.include input_stage.sp
.include output_stage.sp

.subckt invar_dband rfin rfout vcc iref1 iref2 range vss

* input network, stage 1 and the interstage, up to stage 2's base
xinput rfin b2 vcc iref1 range vss input_stage

* stage 2 and the output network
xoutput b2 rfout vcc iref2 range vss output_stage

.ends invar_dband
