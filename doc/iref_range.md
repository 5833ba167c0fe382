# IREF range

The reference current IREF sets every tail of the macro through the mirror in jali_bias, so the output swing and the supply power both follow it. The macro is designed for 100 uA. This page gives the range of IREF over which every row still holds on the extracted core at the three sign-off corners, as judged by signoff.

Each value of IREF is one `signoff run signoff/scratch_iref.toml -D iref=VALUE --only spec`. The scratch configuration is the macro's own, with the loop, push, ripple, enable and hold benches copied to `build/iref/VALUE/` and their `.param iref` set to that value. `make iref` writes both, runs every value listed in the Makefile, and then writes this page with `python3 tools/iref_range.py build/iref --output doc/iref_range.md`. Note that `--only` selects whole checks, so every run includes the 30-sample mismatch row at typical, and that the lock and fault checks are left out. The row model_agreement is left out of the verdicts below. In the runs recorded here it had no bench yet, and the model bench added since sets IREF to 100 uA in its own decks, so it does not follow the sweep.

## Range

Every row held at 85 uA, 90 uA, so the range lies between 85 uA and 90 uA at least. The nearest value below that failed is 80 uA. The nearest value above that failed is 115 uA. Values between those run were not simulated.

| IREF | Commit | Verdict, model_agreement aside |
|---|---|---|
| 80 uA | c7f860f | failed |
| 85 uA | db0cb90 | every row held |
| 90 uA | 1fe4416 | every row held |
| 115 uA | db0cb90 | failed |
| 130 uA | c7f860f | failed |

## Verdict of each row

Each cell gives signoff's verdict and the figure nearest the row's limit over all corners.

| Row | Limit | 80 uA | 85 uA | 90 uA | 115 uA | 130 uA |
|---|---|---|---|---|---|---|
| function_tt | at least 70 cycles | met, 81 cycles at tt | met, 80 cycles at tt | met, 80 cycles at tt | met, 80 cycles at tt | met, 79 cycles at tt |
| function | at least 70 cycles | met, 77 cycles at slow_cold | met, 77 cycles at slow_cold | met, 77 cycles at slow_cold | met, 76 cycles at slow_cold | met, 76 cycles at slow_cold |
| frequency | at least 3.5 and at most 4.5 GHz | met, 4.269 GHz at fast_hot temp=85 | met, 4.249 GHz at fast_hot temp=85 | met, 4.232 GHz at fast_hot temp=85 | met, 3.812 GHz at slow_cold temp=0 | met, 3.806 GHz at slow_cold temp=85 |
| frequency_sigma | at most 0.005 of mean | met, 0.275% at tt, sigma/mean of 30 samples | met, 0.236% at tt, sigma/mean of 30 samples | met, 0.208% at tt, sigma/mean of 30 samples | met, 0.149% at tt, sigma/mean of 30 samples | met, 0.136% at tt, sigma/mean of 30 samples |
| pushing | at most 80 MHz/V | no value at fast_hot: not at the fundamental with full swing | met, 34.24 MHz/V at fast_hot | met, 31.61 MHz/V at fast_hot | met, 13.89 MHz/V at fast_hot | met, 11.20 MHz/V at fast_hot |
| period_modulation | at most 0.3 ps | no value at fast_hot: not at the fundamental with full swing | met, 0.1054 ps at fast_hot | met, 0.08359 ps at fast_hot | no value at tt: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 13 more | no value at slow_cold: ngspice had not finished after 30 minutes |
| swing | at least 300 mV | met, 301.8 mV at fast_hot | met, 324.7 mV at fast_hot | met, 347.3 mV at fast_hot | met, 449.0 mV at slow_cold | met, 505.7 mV at slow_cold |
| startup | at most 20 ns | met, 8.408 ns at slow_cold | met, 8.097 ns at slow_cold | met, 7.817 ns at slow_cold | met, 6.754 ns at slow_cold | met, 6.297 ns at slow_cold |
| power | at most 60 mW | met, 34.38 mW at tt | met, 36.36 mW at tt | met, 38.33 mW at tt | met, 48.10 mW at tt | met, 53.84 mW at tt |
| vce | at most 1.5 V | met, 1.128 V at slow_cold | met, 1.128 V at slow_cold | met, 1.128 V at slow_cold | met, 1.155 V at slow_cold | met, 1.172 V at slow_cold |
| model_agreement | at most 2 % | not built | not built | not built | not built | not built |
| restart_polarity | at least 1 | met, 1 at tt | met, 1 at tt | met, 1 at tt | met, 1 at tt | met, 1 at tt |
| restart_periods | at least 1 | met, 1 at tt | met, 1 at tt | met, 1 at tt | met, 1 at tt | met, 1 at tt |
| hold_still | at most 30 mV | met, 1.909 mV at fast_hot | met, 2.038 mV at fast_hot | met, 2.161 mV at fast_hot | met, 1.553 mV at slow_cold | met, 1.114 mV at slow_cold |
| release_margin | at least 0 ns | met, 1.836 ns at fast_hot | met, 1.683 ns at fast_hot | met, 1.579 ns at fast_hot | met, 1.292 ns at fast_hot | met, 1.423 ns at fast_hot |
| swing_temperature_ends | at least 300 mV | missed, 289.0 mV at slow_cold temp=85 | met, 310.6 mV at slow_cold temp=85 | met, 331.8 mV at slow_cold temp=85 | met, 432.2 mV at slow_cold temp=85 | met, 486.6 mV at slow_cold temp=85 |
| vce_temperature_ends | at most 1.5 V | met, 1.166 V at fast_hot temp=0 | met, 1.166 V at fast_hot temp=0 | met, 1.165 V at fast_hot temp=0 | met, 1.170 V at fast_hot temp=0 | met, 1.179 V at fast_hot temp=0 |
| inverter_sign | at least 1 | met, 1 at tt | met, 1 at tt | met, 1 at tt | met, 1 at tt | met, 1 at tt |

## Figures at each corner

Each cell gives the figure nearest the row's limit at that corner, temperature ends included. A figure marked * belongs to a row that signoff voided because a run at another corner gave no value, and is read from the run's own log. An empty cell is a run that gave no value, and a dash a corner at which the row is not judged.

| IREF | Corner | swing (at least 300 mV) | swing_temperature_ends (at least 300 mV) | pushing (at most 80 MHz/V) | period_modulation (at most 0.3 ps) | startup (at most 20 ns) | power (at most 60 mW) | vce (at most 1.5 V) | vce_temperature_ends (at most 1.5 V) |
|---|---|---|---|---|---|---|---|---|---|
| 80 uA | tt | 310.3 | 296.0 | 17.61* | 0.06166* | 7.748 | 34.38 | 1.100 | 1.140 |
| 80 uA | slow_cold | 308.6 | 289.0 | 9.155* | 0.04566* | 8.408 | - | 1.128 | 1.128 |
| 80 uA | fast_hot | 301.8 | 301.8 |  |  | 7.390 | - | 1.033 | 1.166 |
| 85 uA | tt | 331.9 | 318.3 | 13.11 | 0.04584 | 7.463 | 36.36 | 1.103 | 1.140 |
| 85 uA | slow_cold | 329.5 | 310.6 | 7.003 | 0.03586 | 8.097 | - | 1.128 | 1.128 |
| 85 uA | fast_hot | 324.7 | 324.7 | 34.24 | 0.1054 | 7.124 | - | 1.036 | 1.166 |
| 90 uA | tt | 353.2 | 340.3 | 10.21 | 0.03598 | 7.206 | 38.33 | 1.107 | 1.141 |
| 90 uA | slow_cold | 350.0 | 331.8 | 5.654 | 0.03037 | 7.817 | - | 1.128 | 1.128 |
| 90 uA | fast_hot | 347.3 | 347.3 | 31.61 | 0.08359 | 6.884 | - | 1.039 | 1.165 |
| 115 uA | tt | 455.9 | 445.9 | 5.595 |  | 6.229 | 48.10 | 1.127 | 1.161 |
| 115 uA | slow_cold | 449.0 | 432.2 | 3.886 | 0.02204* | 6.754 | - | 1.155 | 1.155 |
| 115 uA | fast_hot | 456.0 | 456.0 | 13.89 | 0.03156* | 5.967 | - | 1.055 | 1.170 |
| 130 uA | tt | 515.0 | 505.6 | 5.316 | 0.02027* | 5.807 | 53.84 | 1.139 | 1.173 |
| 130 uA | slow_cold | 505.7 | 486.6 | 3.774 |  | 6.297 | - | 1.172 | 1.172 |
| 130 uA | fast_hot | 518.1 | 518.1 | 11.20 | 0.02643* | 5.570 | - | 1.064 | 1.179 |
