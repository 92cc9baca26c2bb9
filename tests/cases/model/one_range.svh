// Figures table with the low-power range missing
`INVAR_DBAND_FIGURES("tt", 1, 0.3, -0.2, 2.0, 1.0, 0.05, 0.02, 0.4, 0.3, 0.2, -0.4, -3.0, 1.0, 0.03, -0.01, -0.2, 0.1, 2.0, 3.2, 100.0, -0.2, 0.6, 12.5, 7.5)
