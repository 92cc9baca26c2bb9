* Lumped inductor with skin-effect loss

* The loss is set at a fixed f0 = 140 GHz. The series resistance rises as the
* square root of frequency, so Q(f) = q sqrt(f / 140 GHz), and levels off below
* about 2 GHz at 0.12 times its 140 GHz value. A resistance that rises this way
* brings its own inner inductance, so the effective L is exactly l at 140 GHz and
* rises below it by about 2/q at 14 GHz and 6/q near DC.
.subckt lumped_l a b l=10p q=15

* Set the loss at 140 GHz
.param omega = {6.283185307*140e9}
.param loss = {omega*l/q}

* Place the floor and outer inductance
R0 a n1 {0.12*loss}                   $ DC floor, loss times sqrt(2 GHz / 140 GHz)
L0 n1 n2 {l*(1 - 0.829/q)}            $ l less the ladder's inductance at 140 GHz

* Build the ladder, one section a half decade
* Each section is R in parallel with L, with its corner at R / (2 pi L). The
* weights fit loss * ((f^2 + (2 GHz)^2)^0.5 / 140 GHz)^0.5 within 1 % from 1 to
* 300 GHz, which keeps within 10 % of the plain square-root law from 3 GHz up.
* Keep q above 1 because L0 turns negative below q = 0.829.
R1 n2 n3 {0.0183*loss}                $ corner 2 GHz
L1 n2 n3 {0.0183*loss/(6.283185307*2e9)}
R2 n3 n4 {0.116*loss}                 $ corner 6 GHz
L2 n3 n4 {0.116*loss/(6.283185307*6e9)}
R3 n4 n5 {0.184*loss}                 $ corner 20 GHz
L3 n4 n5 {0.184*loss/(6.283185307*20e9)}
R4 n5 n6 {0.352*loss}                 $ corner 60 GHz
L4 n5 n6 {0.352*loss/(6.283185307*60e9)}
R5 n6 n7 {0.602*loss}                 $ corner 200 GHz
L5 n6 n7 {0.602*loss/(6.283185307*200e9)}
R6 n7 n8 {1.19*loss}                  $ corner 600 GHz
L6 n7 n8 {1.19*loss/(6.283185307*600e9)}
R7 n8 b {1.79*loss}                   $ corner 2 THz, holds the law up to 300 GHz
L7 n8 b {1.79*loss/(6.283185307*2e12)}

.ends lumped_l
