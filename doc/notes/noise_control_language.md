# Noise bench: control-language traps in the breakdown

## Failure

While the stage shares were being added, a guard that compared the source's
noise temperature with 290 K stopped a correct run, and a shell pipeline that
listed the noise sources returned nothing inside `set` although it worked
inside `echo`.

## Cause

In an ngspice control block `<` and `>` are input and output redirection, also
inside `let`: `let held = abs(x - 290) < 0.01` read a file named `0.01` and left
`held` undefined. `set` and `foreach` lowercase their command line before a
backquote runs it, so `grep -F` became `grep -f`. A vector that a `let` failed to
make leaves `$&name` to find ngspice's constants instead: an undefined
`kelvin` printed -273.15.

## Fix

Comparisons use `lt`, `ge`, `eq` and `ne`. The pipeline holds no capital letter,
no `$`, braces, `;`, `<` or `>`. Each guard first sets its flag to 0, so a failed
comparison leaves 0 and stops the run, and no figure is named after a constant.
The tests run the bench with a device left out of the sums, with no input
source and with the source at the wrong temperature, and each must fail.

The device list and the share sums later moved out of the control block into
`tools/noise_shares.tcl`, the bench's post script, because a backquoted list
of the extracted macro's 1,600 noisy devices failed in ngspice (see
`noise_share_list.md`). The guards on the 290 K source stay in the deck.
