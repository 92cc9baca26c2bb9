* emitter_net, one CE emitter's degeneration and bypass

.subckt emitter_net e vss

xre e vss vss rppd w=6u l=0.5u $ 33 ohm, 50 mV at 1.5 mA; wide and short for a low-inductance return
xcep e vss vss cap_rfcmim w=9u l=9u wfeed=2u $ 0.12 pF, series-resonant near 150 GHz with its own feed

.ends emitter_net
