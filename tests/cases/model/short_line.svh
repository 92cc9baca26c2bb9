// Figures table with a field lost
// The tt RANGE 0 line has 24 fields, Gamma_opt2's imaginary part is missing.
`INVAR_DBAND_FIGURES("tt", 1, 0.3, -0.2, 2.0, 1.0, 0.05, 0.02, 0.4, 0.3, 0.2, -0.4, -3.0, 1.0, 0.03, -0.01, -0.2, 0.1, 2.0, 3.2, 100.0, -0.2, 0.6, 12.5, 7.5)
`INVAR_DBAND_FIGURES("tt", 0, -0.1, 0.2, 1.0, 1.0, 0.1, -0.1, 0.6, 0.0, 0.0, -0.5, 2.0, -2.0, 0.0, 0.05, 0.3, 0.0, 2.5, 2.0, 50.0, 0.2, 6.0, 2.25)
