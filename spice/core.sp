* core, the drawn placement of both stages and Cc

* The connectivity of layout/core.tcl's core, for LVS: stage 1, Cc above its
* out, and stage 2 above, with plain nets for the out-to-Cc feed and the
* interstage line. spice/cascode_core.sp and the macro carry these wires as
* lumped lines of their drawn lengths (build/layout/wires.txt).
.subckt core in c1 out cbt1 cbt2 ibias1 ibias2 vss

xs1 in c1 cbt1 ibias1 vss stage $ stage 1, Lb lines 12 um
* Stage 1's two Lb damping resistors, each across an Lb line. The Lb line is
* a plain net here as in the extraction, which has no inductance, so both
* ends of each lie on cbt1. signoff's LVS drops a resistor shorted at both
* ends from both netlists: it fails one that touches another net, but not
* one that is missing (doc/notes/lb_damp_lvs.md); lb_damp's own LVS checks
* its size.
xdpl cbt1 cbt1 vss lb_damp $ across the left Lb line
xdpr cbt1 cbt1 vss lb_damp $ across the right Lb line
xcc c1 b2 coupling_cap $ Cc, a down towards stage 1's out
xs2 b2 out cbt2 ibias2 vss stage $ stage 2, Lb lines 5 um

.ends core
