# Input compression after the margin change

## Failure

The stretch row on input 1 dB compression at tt read -21.10 dBm before the
margin change and -22.98 dBm after it (the README's tables of the sign-off
runs before and after the change, and of commit 3e92987), against the specification's stretch of -22 dBm. S21 at
tt did not move (22.81 and 22.83 dB in the tone bench), so the compression
moved at the output, not through more gain.

## Cause

The margin change raised the CB-base divider from 0.93 to 0.98 of VCC and
stage 2 from 1.5 to 2.1 mA a unit. The divider takes about 0.1 V of
collector-emitter voltage from each CB and gives it to the CE, so stage 2's
CB reaches quasi-saturation at a smaller collector swing. A scratch copy of
the p1db deck on commit 53c53cb with stage 1's and stage 2's divider top
resistor set back to 0.93 of VCC (an ideal 2.58 kohm in place of the rhigh,
`signoff sim signoff/invar_dband.toml p1db --corner tt --samples 0`) reads
-21.44 dBm. The divider accounts for 1.54 dB of the 1.88 dB, and the rest
comes with the higher stage 2 current and its load line.

## Fix

None taken. The divider at 0.98 is what holds S21 and the noise figure at
slow_hot and the supply sensitivity (`doc/notes/supply_cb_vce.md`), and the
stretch row gates nothing. The row stays printed as missed; a divider for
stage 2 alone at a lower ratio would trade compression against S21 at
slow_hot, and was not run.

## With the RF path drawn

The sign-off run of the working tree with the RF path drawn (2026-12-24)
reads -24.32 dBm at tt for the same stretch row, 1.3 dB under the -22.98 dBm
above, with S21 at tt 22.98 dB against 22.86 dB. The cause was not traced in
this change: the p1db bench was not run on the intermediate circuits.

`signoff sim signoff/invar_dband.toml p1db --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
--samples 0 --at hg=1` on a fresh clone of commit ab5eefd reads -24.30, -20.01,
-17.38, -30.57 and -28.81 dBm at the five corners; at fast_cold stage 2's CB
units pass vce_max at -30.6 dBm, so the datasheet's input rating went from
-34 to -35 dBm.
