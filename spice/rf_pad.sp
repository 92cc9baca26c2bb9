* rf_pad, one ground-signal-ground RF pad

* The same cell serves RFIN at the macro's bottom edge and RFOUT at its top.
* sig is a TopMetal2 probe pad with no metal beneath it; vss is the two ground
* pads beside it, 50 um away, stacked down to Metal1 and tapped to the
* substrate. The pad is no device: its capacitance from sig to vss comes from
* the extraction alone, and the level above (match_in, match_out) tops it up to
* the specification's 12 fF with a kit cparasitic.
.subckt rf_pad sig vss

.ends rf_pad
