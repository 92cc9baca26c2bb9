# Noise bench: a source resistor that was not at 290 K

## Failure

The first noise bench gave its source resistor `temp=16.85`, for 290 K. On a
matched 3 dB pad at 290 K it read 3.39 dB, and the macro at the typical corner
read 7.24 dB where the corrected bench reads 7.16 dB on the same circuit.

## Cause

ngspice 45 computes a resistor's thermal noise at its `temp` value plus TNOM,
not at its `temp` value. A lone 50 ohm resistor into a noiseless load read a
noise temperature of 317 K with `temp=16.85`, 300.15 K with `temp=0`, and 340 K
with `temp=16.85` and `.option tnom=50`, whatever the `.temp` of the circuit.
`dtemp`, an offset from the circuit's temperature, behaves as documented: 290 K
at `.temp 27` with `dtemp=-10.15`. An expression with `temper` in `dtemp` turns
the resistor into a noiseless one, so it cannot set the offset in the netlist.

## Fix

The bench runs an operating point, reads the corner's temperature from
`@rsource[temp]`, and sets the source's `dtemp` to 16.85 C less that temperature
with `alter` before `.noise`. After `.noise` it measures the source's own noise
temperature, its output noise divided by the signal gain, and stops with an
error unless that is within 0.01 K of 290 K. The known-answer pads hold their
resistors at 290 K and 358 K with `dtemp` from the test's `.temp 27`. A bench
copy without the `alter` line fails its test.
