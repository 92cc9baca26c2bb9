* load_top, the drawn load top of one stage

* The connectivity of layout/rf_path.tcl's load_top, for LVS: the junction
* square and the feeds are plain nets here, so each leaf's pin lies on top.
* The macro carries each feed as a lumped line of its drawn length
* (build/layout/wires.txt, cell load_top).
.subckt load_top top vcc vss

xdec top vss load_decap $ the damped 2 pF, at the spine's top end, its pin facing down
xres top top top vss res_plates $ the three resonant plates round the junction: below, beyond and above it
xbr vcc top vss vcc_branch $ the stage's own VCC branch, right of the spine above the plates, its top pin facing the spine

.ends load_top
