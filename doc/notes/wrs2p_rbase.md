# wrs2p writes nothing without Rbase

ngspice 45's `wrs2p FILE` stops with `Error: No Rbase vector given` and writes
no Touchstone file unless the control block first sets `let Rbase=50` after the
`.sp` analysis. Every bench that writes S-parameters sets it, and
`tools/sparam.tcl` fails with a message when the file is missing.
