# lb_sweep: a zero base inductance stops the operating point

## Failure

The first run of `benches/lb_sweep.sp` at tt swept Lb from exactly 0. The
operating point of that first point failed: gmin and source stepping both gave
up, the transient operating point reported a singular matrix at the branch of
`l.xlb.l3`, and ngspice stopped with "timestep too small". No `lb_0.s2p` was
written, so the whole run was void. Every other point converged at once.

## Cause

At `l = 0` every element of `lumped_l` is zero: ngspice raises the eight
resistors to 1 pohm and keeps the eight inductors as zero-valued branches, so
the ladder is a loop of zero-voltage branches bridged by 1e12 S conductances.
The matrix is then too ill-conditioned for the operating point of the whole
stage.

## Fix

The bench holds Lb at 0.01 pH or more (`max(..., 0.01p)`), 0.3 % of the
2.9 pH nominal. The first point of the sweep is printed as `lb_0_ph = 0.01`,
the value that was simulated.
