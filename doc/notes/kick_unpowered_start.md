# Kick bench: a transient that started unpowered

## Failure

The first kick run at tt read no more than 0.18 mV at RFOUT over all three
kicks, and the supply drew 50 uA at the start of the transient.

## Cause

The supply and RANGE sources carried `dc {vdd} pwl(0 0 100n {vdd})`, as in the
sp bench. A transient takes its operating point from each source's value at
time zero, which is the ramp's 0 V, not the DC value. The macro was unbiased,
and the 4.6 ns run never reached the bias that the ramp leads to.

## Fix

The kick bench gives the supply and RANGE their DC value alone, as the tone
bench does, so the transient starts from the settled operating point. The
output is then quiet before the first kick (1.7 nV peak to peak at fast_cold,
`hg = 1`), and the supply draws 15.1 mA at tt.
