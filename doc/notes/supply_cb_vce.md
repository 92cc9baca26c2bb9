# Supply bench: S21 follows VCC through the CB's own VCE

## Failure

The supply bench reads the change of S21 at 140 GHz from 1.9 to 2.1 V at each
corner's process and temperature, against the project's 0.2 dB. With the
CB-base divider at 0.93 of VCC it read 0.44 dB at tt, 0.55 at slow_cold, 0.77
at slow_hot, 0.16 at fast_cold and 0.27 at fast_hot (`signoff sim
signoff/invar_dband.toml supply --corner X --samples 0`, commit 7f38e6d,
leaves extracted). The divider hands 0.93 of each supply step to the CE, so
the CE's collector-emitter voltage moved 0.18 V over the range.

## Cause

Both devices of each cascode run close to quasi-saturation at 1.9 V: at
slow_hot the CE's collector-base junction sits 0.11 V forward and the CB's
collector-base voltage is 0.17 V. S21 rises with either device's VCE, so it
follows the supply wherever the CB base sits. Copies of the supply bench's
deck at commit 7f38e6d, with the divider replaced by an ideal source through 2
kohm (which moves the whole supply step onto the CB), read:

| Ideal CB-base source | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 1.72 V | 0.25 dB | 0.30 dB | 0.44 dB | 0.06 dB | 0.03 dB |
| 1.80 V | 0.28 dB | 0.33 dB | 0.51 dB | 0.06 dB | 0.04 dB |

At slow_hot S21 moves about 2.4 dB/V with the CB's VCE alone and 3.6 dB/V with
the CE's, and 140 GHz lies on the response's upper skirt there, so a shift of
the CB's collector capacitance moves S21 steeply. No bias of the CB base meets
0.2 dB at tt, slow_cold or slow_hot with the present tuning.

## Fix

The CB bases now come from cb_bias, a shunt-held level of one VBE plus the
DAC's copy across a resistor, which gives the CE about a third of each supply
step instead of 0.93 (note `cb_bias_headroom`). The supply bench on commit
d5d8e81 reads 0.33 dB at tt, 0.43 at slow_cold, 0.63 at slow_hot, 0.02 at
fast_cold and 0.09 at fast_hot. The rest follows the CB and waits on the
response being recentred so that 140 GHz lies between the corners' peaks
(design review of the drawn core, finding 24); the row stays unmet until then.
