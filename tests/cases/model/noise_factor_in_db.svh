// Figures table with a noise figure in dB where a factor belongs
// f1 of the tt RANGE 1 line is 0.9 (dB), below a factor of 1.
`INVAR_DBAND_FIGURES("tt", 1, 0.3, -0.2, 2.0, 1.0, 0.05, 0.02, 0.4, 0.3, 0.2, -0.4, -3.0, 1.0, 0.03, -0.01, -0.2, 0.1, 0.9, 3.2, 100.0, -0.2, 0.6, 12.5, 7.5)
`INVAR_DBAND_FIGURES("tt", 0, -0.1, 0.2, 1.0, 1.0, 0.1, -0.1, 0.6, 0.0, 0.0, -0.5, 2.0, -2.0, 0.0, 0.05, 0.3, 0.0, 2.5, 2.0, 50.0, 0.2, 0.0, 6.0, 2.25)
