* Ideal networks with known answers for the leaf benches

* One emitter: 33 ohm beside 0.5 ohm, 10 pH and C in series, where C sets the
* series resonance f0 = 1 / (2 pi sqrt(10 pH C)).
.subckt emitter_net e vss f0=140g
rre e vss 33
rs e a 0.5
ls a b 10p
cs b vss {1 / ((2 * 3.14159265358979 * f0) ** 2 * 10p)}
.ends emitter_net

* Half of C_B: two plates, each a capacitor behind a series inductance and
* 0.4 ohm; a stage's two halves, all four plates tied, give cb behind lfeed
* and 0.1 ohm
.subckt base_cap cbt1 cbt2 vss cb=0.6p lfeed=2p
rs1 cbt1 a1 0.4
ls1 a1 b1 {4 * lfeed}
cs1 b1 vss {cb / 4}
rs2 cbt2 a2 0.4
ls2 a2 b2 {4 * lfeed}
cs2 b2 vss {cb / 4}
.ends base_cap
