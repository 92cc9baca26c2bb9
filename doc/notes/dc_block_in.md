# The input DC block's size

## Failure

The input network was tuned with a 5.8 um cap_rfcmim as its DC block. The
kit makes no cap_rfcmim under 7 um: Magic's generator has a least w and l of
7 um and draws 7 um when asked for less, and KLayout's PCell has the same
floor, so the drawn device would not match its schematic. With the 7 um model
in its place, a scratch copy of the sp deck on commit 53c53cb (`signoff sim
signoff/invar_dband.toml sp --corner slow_hot,fast_cold --at hg=1
--samples 0`, the core's leaves extracted) reads S11 at fast_cold -6.50 dB,
against -10.01 dB with 5.8 um and the specification's -8 dB, S21 at
slow_hot 13.04 dB and the noise figure there 8.986 dB (8.920 dB with 5.8 um).

## Cause

The 7 um plate has 75 fF against 51 fF, and its model's feed and plate
inductance (about 10 pH at 5.8 um) changes too. The input's match at
fast_cold is sharp: S11 there moves by several dB for 20 % of the block.

## Fix

The block is a plain cap_cmim of the tuned 5.8 um (`spice/dc_block_in.sp`),
as Cc is, drawn with its a on TopMetal1 and its b on Metal5, and a line after
it carries the feed inductance that the RF model had built in. Scratch copies
of the same decks:

| DC block | S21 at slow_hot | S11 at fast_cold | NF at slow_hot |
|---|---|---|---|
| 5.8 um cap_rfcmim (the tuned model) | 13.41 dB | -10.01 dB | 8.920 dB |
| 7 um cap_rfcmim | 13.04 dB | -6.50 dB | 8.986 dB |
| 5.4 um cap_cmim | 13.54 dB | -7.69 dB | |
| 5.8 um cap_cmim | 13.61 dB | -9.12 dB | |
| 6.2 um cap_cmim | 13.62 dB | -9.91 dB | |
| 5.8 um cap_cmim and 12 um of line at 66 ohm | 13.56 dB | -10.14 dB | 8.905 dB |

The last was taken while the block stood alone.

# With the RF path drawn

## Failure

In the top cell (layout/rf_path.tcl) the block's b abuts the core's in pin,
so the 12 um line after it is not drawn; the pad stands 37.5 um below the
stub's tee and the block 7.5 um above it. With those feeds in the schematic,
no length of the input stub held S11 at fast_cold at -10 dB and the noise
figure at ss transistors with bcs passives (the crossing configuration's
ss_bcs) at 9 dB together: at stub lengths of 70 to 100 um, S11 at fast_cold
ran from -10.1 to -6.6 dB while the noise figure at slow_hot ran from 9.66 to
9.00 dB.

## Cause

The pad's 37.5 um feed turned the pad's 12 fF away from the stub's tee, and
the match's sensitivity to the passives' corner grew: the noise figure at
ss_bcs now reads 0.09 to 0.14 dB above slow_hot's, against 0.077 dB before.

## Fix

The pad stands at the tee (a feed of 12.5 um: half the line and the 5 um
TopMetal2 space to the pad), an 11 um line runs on from the tee to the block,
the block is 6.5 um, stage 1's Lb lines are 12 um (24 before), and the stub
is 84 um. Scratch copies of the working tree (`signoff sim` of sp and noise
at slow_hot and fast_cold, the crossing configuration's noise at ss_bcs, high
gain, every leaf extracted, the output network then at 105, 84 and 60 um):

| Block | Stub | Tee to block | Stage 1's Lb | S21, slow_hot | S11, fast_cold | NF, slow_hot | NF, ss_bcs |
|---|---|---|---|---|---|---|---|
| 5.8 um | 82 um | 20 um | 24 um | 13.555 dB | -10.09 dB | 8.926 dB | 9.061 dB |
| 5.8 um | 85 um | 20 um | 12 um | 13.366 dB | -10.11 dB | 8.898 dB | 9.028 dB |
| 5.8 um | 88 um | 20 um | 12 um | 13.346 dB | -9.23 dB | 8.868 dB | 8.983 dB |
| 5.8 um | 86 um | 14 um at 66 ohm | 12 um | 13.390 dB | -10.59 dB | 8.915 dB | 9.063 dB |
| 5.0 um | 86 um | 20 um | 12 um | 13.328 dB | -9.36 dB | 9.118 dB | 9.460 dB |
| 6.5 um | 86 um | 20 um | 12 um | 13.253 dB | -8.19 dB | 8.844 dB | 8.875 dB |
| 6.5 um | 80 um | 10 um | 12 um | 13.392 dB | -12.10 dB | 8.984 dB | 9.103 dB |
| 6.5 um | 85 um | 10 um | 12 um | 13.392 dB | -10.20 dB | 8.884 dB | 8.978 dB |
| 6.5 um | 84 um | 11 um | 12 um | 13.384 dB | -10.33 dB | 8.894 dB | 8.985 dB |
| 7.0 um | 82 um | 10 um | 12 um | 13.336 dB | -9.76 dB | 8.904 dB | 8.960 dB |
| 7.0 um | 84 um | 14 um | 12 um | 13.273 dB | -8.49 dB | 8.863 dB | 8.891 dB |

6.5 um with 84 and 11 um is taken: it
holds both limits, by 0.33 dB of S11 and 0.015 dB of noise figure. Stage 1's
Lb at 6 um or 0 um moved the front the wrong way (6 um, stub 86: S11 -10.16
dB, NF at ss_bcs 9.036 dB).
