* emitter_net, one CE pair's degeneration and bypass

* Two CE units share it through their join bar, so R_E is half of a unit's.
.subckt emitter_net e vss

xre e vss vss rppd w=12u l=0.5u $ 16.5 ohm, 50 mV at 3 mA; wide and short for a low-inductance return
xcep e vss vss cap_rfcmim w=11u l=11u wfeed=6u $ about 0.18 pF, series-resonant near 120 GHz with its own feed; l along the feed; a longer plate traded noise figure at slow_hot for S11 at fast_cold

.ends emitter_net
