* Bias current DAC with range pin

* units: output units in each half, 150 uA each; the mirror multiplies the
* output by four
.subckt bias_dac iref range out vcc vss units=5

* Reference diode
* Every current device is built of the same 10u x 2u finger, so the 1:3 ratio of
* the reference to an output unit is set by the finger count. The reference's own
* mismatch is copied into every unit and dominates the output spread: the kit's
* 4.5 mV um (threshold) and 0.4 % um (mobility) at W L = 120 um2 and gm/Id of
* 5.5 to 6 /V give 0.25 % (1 sigma), and the output units, twice units, add
* 0.07 % or less to that. Forty fixed-seed samples of the kit's mismatch
* sections gave 0.30 % at tt with units 5.
xreference iref iref vcc vcc sg13_hv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 50 uA at VSG 0.99 V, vdsat 0.25 V (tt)

* Always-on half
* Half the output stays on in the low-power range: at 40 % the slow_hot gain
* fell to 8.4 to 8.8 dB, below the 9 dB the specification asks there. Each
* half is units output units of three reference fingers (150 uA) drawn as one
* device of units times 18 fingers.
xfixed out iref vcc vcc sg13_hv_pmos w={units*180e-6} l=2u ng={units*18} as={units*37.2e-12} ad={units*34.2e-12} ps={units*207.44e-6} pd={units*186.84e-6} $ units times 150 uA

* Switched half, on in the high-gain range
* A switched unit is turned off by pulling its gate to VCC rather than by a series
* switch in its drain, so the output keeps the whole VCC - VOUT (0.7 V at slow_cold)
* against a vdsat of 0.25 V.
xswitched out gate_switched vcc vcc sg13_hv_pmos w={units*180e-6} l=2u ng={units*18} as={units*37.2e-12} ad={units*34.2e-12} ps={units*207.44e-6} pd={units*186.84e-6} $ units times 150 uA

* Gate switch
* The bias line sits at 0.8 to 1.2 V, where neither half alone is on at every
* corner, so a full transmission gate passes it. Entering the high-gain range
* shares the off gates' charge with the bias line, so the output dips for about
* 0.5 us before it settles.
xpass_n iref range_high gate_switched vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries only the off gates' charge, no DC
xpass_p iref range_low gate_switched vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries only the off gates' charge, no DC
xpull_up gate_switched range_high vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the off gates at VCC

* Range buffer
xinvert_n range_low range vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum length, light pin load
xinvert_p range_low range vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS width against lower hole mobility
xbuffer_n range_high range_low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two small gates
xbuffer_p range_high range_low vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS width against lower hole mobility

.ends bias_dac
