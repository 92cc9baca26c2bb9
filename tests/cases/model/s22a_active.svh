// Figures table with an active section 1 output
// |S22a| of the tt RANGE 1 line is 1.25, so section 1 has no available gain.
`INVAR_DBAND_FIGURES("tt", 1, 0.3, -0.2, 2.0, 1.0, 0.05, 0.02, 1.0, 0.75, 0.2, -0.4, -3.0, 1.0, 0.03, -0.01, -0.2, 0.1, 2.0, 3.2, 100.0, -0.2, 0.6, 12.5, 7.5)
`INVAR_DBAND_FIGURES("tt", 0, -0.1, 0.2, 1.0, 1.0, 0.1, -0.1, 0.6, 0.0, 0.0, -0.5, 2.0, -2.0, 0.0, 0.05, 0.3, 0.0, 2.5, 2.0, 50.0, 0.2, 0.0, 6.0, 2.25)
