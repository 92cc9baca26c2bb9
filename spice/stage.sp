* stage, the drawn placement of one cascode stage

* The connectivity of layout/core.tcl's stage1 and stage2, for LVS: the wires
* between the leaves are plain nets here, so cbt is the bcb net and each
* pair's emitters are one node. spice/cascode_core.sp carries the same wires
* as lumped lines of their drawn lengths (build/layout/wires.txt).
.subckt stage in out cbt ibias vss

xarray in m1 m2 m3 m4 out cbt ea ea eb eb ibias rb4 eref vss hbt_array $ CE CE REF CE CE, each CB above its CE
xcbl cbt cbt vss base_cap $ left half of C_B, at the end of the left Lb line
xcbr cbt cbt vss base_cap $ right half, mirrored, at the end of the right Lb line
xenl ea vss emitter_net $ e1 and e2's network, left of the axis
xenr eb vss emitter_net $ e3 and e4's network, right of the axis
xmir ibias in rb4 eref vss mirror $ between the networks, under the reference's pins

.ends stage
