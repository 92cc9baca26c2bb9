* Lumped TopMetal2 microstrip line

* eeff is the line's effective permittivity. The core's short wires keep the
* estimate of 4.0; the RF lines drawn on TopMetal2 over the Metal1 ground
* plane take 3.44 from a field solution of the kit's stack with its oxide and
* nitride cover (doc/notes/line_width.md). At 4.0 a wavelength at 140 GHz is
* 1071 um. The line is cut into 8 equal pi sections, each under a twentieth
* of a wavelength for lengths up to 428 um. A shorted 400 um stub then
* reads 0.6 % low in reactance at 140 GHz, where 4 sections would read 2.5 % low.
* Each section's series inductance is a lumped_l with the line's q at 140 GHz,
* so spice/lumped_l.sp must be included beside this file.
.subckt lumped_line a b vss len=100 z0=50 q=30 eeff=4.0

* Compute line inductance and capacitance
.param delay = {len*1e-6*sqrt(eeff)/299792458}
.param inductance = {delay*z0}
.param capacitance = {delay/z0}

* Cascade eight pi sections
C0 a vss {capacitance/16}                   $ half a section's C at the input
X1 a n1 lumped_l l={inductance/8} q={q}     $ an eighth of the line
C1 n1 vss {capacitance/8}                   $ two half sections' C
X2 n1 n2 lumped_l l={inductance/8} q={q}    $ an eighth of the line
C2 n2 vss {capacitance/8}                   $ two half sections' C
X3 n2 n3 lumped_l l={inductance/8} q={q}    $ an eighth of the line
C3 n3 vss {capacitance/8}                   $ two half sections' C
X4 n3 n4 lumped_l l={inductance/8} q={q}    $ an eighth of the line
C4 n4 vss {capacitance/8}                   $ two half sections' C
X5 n4 n5 lumped_l l={inductance/8} q={q}    $ an eighth of the line
C5 n5 vss {capacitance/8}                   $ two half sections' C
X6 n5 n6 lumped_l l={inductance/8} q={q}    $ an eighth of the line
C6 n6 vss {capacitance/8}                   $ two half sections' C
X7 n6 n7 lumped_l l={inductance/8} q={q}    $ an eighth of the line
C7 n7 vss {capacitance/8}                   $ two half sections' C
X8 n7 b lumped_l l={inductance/8} q={q}     $ an eighth of the line
C8 b vss {capacitance/16}                   $ half a section's C at the output

.ends lumped_line
