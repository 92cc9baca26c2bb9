* Ideal networks with known answers for the leaf benches

* One emitter: 33 ohm beside 0.5 ohm, 10 pH and C in series, where C sets the
* series resonance f0 = 1 / (2 pi sqrt(10 pH C)).
.subckt emitter_net e vss f0=140g
rre e vss 33
rs e a 0.5
ls a b 10p
cs b vss {1 / ((2 * 3.14159265358979 * f0) ** 2 * 10p)}
.ends emitter_net

* C_B: a capacitor behind a series inductance and 0.1 ohm
.subckt base_cap cbt vss cb=0.6p lfeed=2p
rs cbt a 0.1
ls a b {lfeed}
cs b vss {cb}
.ends base_cap
