# Loop model

The model predicts the loop's frequency from the ladder's terms and from the gate's delay under the far-end waveform that the ladder gives it, both at the corner being judged. It gives the frequency at every trim code, supply pushing and an estimate of phase noise. It lives in `model/` and runs as the `model` bench of `signoff/jali_loop.toml`, which compares it with the transistor loop at every corner.

## Phase condition

The loop closes when the gate and the ladder together bring a full turn of phase at the fundamental. The gate inverts, so it brings pi, and the rest must come from the ladder's phase lag and the gate's own lag:

    theta_L(f) + 2 pi f t_g = pi

Here theta_L is the phase lag of the ladder's far-end voltage against its near-end voltage, and t_g is the gate's fundamental lag beyond its inversion, taken as a delay. The model solves this for f with Brent's method, from the lowest crossing above 1 GHz. A non-inverting gate would need 2 pi, which gives a frequency near twice as high, so a sign slip cannot pass.

## Ladder

Each side of the ladder is a chain of ABCD matrices: a shunt admittance at each node, P0 to P6, and a series impedance for each of the six sections. Its transfer is H = V6/V0 = 1/A.

| Term | Value | Read from |
|---|---|---|
| Series impedance per side, differential | R + j w ((L_P + L_N)/2 + M), L_P and L_N the sums of the inductors on each winding, M the sum of s k sqrt(L_a L_b) | `jali_coils` as signoff includes it, with the file-level `.param` lines of the files the header includes (later wins): each winding is followed from one port to the next, so its leads add in series with its coil and resistor, M sums every coupling between an inductor of the P winding and one of the N winding, the leads' couplings with the coils', and s is +1 where a coupled pair runs so that differential current adds flux |
| Series impedance per side, common mode | the same with -M | as above |
| Node capacitance | the kit's cap_cmim at each drawn size, plus Magic's wiring capacitance, plus the joins between leaves, plus the port capacitors of the coil leads | the extracted `jali_ladder` that signoff hands the bench, the cap_cmim and rppd values from a 1 GHz AC run of the kit devices at the corner, `jali_line_joins` in `cells/jali_joins.spice`, written from the extraction of the drawn core, and the capacitors from each port to ground in `jali_coils` |
| Trim bank | at each inner node, the sum of its branches' admittance, each with its switch on or off as the code sets its bit, as a complex capacitance Y/(j w) over 10 MHz to 100 GHz | the branches of the same `jali_ladder`, found by structure (below); an AC run at the corner of each distinct branch's own device lines, its line at the line's mean level and its gate at VDD (on) or GND (off) |
| Far-end termination | the rppd of P6 and N6 at the corner | the same AC run as the capacitors |
| Far-end inputs | the inverter's and buffer's input admittance at the fundamental, as a conductance and a capacitance | the gate run below, from the gate's current through its source resistor and the buffer's through 1 ohm |

Capacitance between two line nodes of one side is counted at both nodes as if to ground. Capacitance between the P and N node of one section counts twice, as it does in differential drive. The near end's shunt does not enter H, because the gate run drives the real ladder and so carries it.

A trim branch is a cap_cmim from a line node to a net that is neither ground nor a line node (its bottom plate), with one or more nmos from that net to ground gated by a TRIM port. Every device line on the plate belongs to the branch: its MIM, its switches, in either order of drain and source, and any wiring capacitance, which the AC run takes to ground where it leads off the branch. A plate that hangs from two nodes, is switched by two bits or carries another device fails the run, and so does a bank that leaves a TRIM port unused. Branches with the same device lines share one AC run: seven in the schematic's 46. Bank admittance enters the ladder at its node as the mean of the P and N side, beside the node capacitance. An AC run of the whole ladder with its coils, its far end loaded by 56 fF, gives the same H as the model within 0.001 rad at codes 0, 7, 8, 64 and 127 from 4 to 4.8 GHz (schematic, tt).

## Gate

The gate's lag comes from a transient run of jali_inv at the corner, with the real bias block (EN held high, so the run starts with the tails on and START low, or from EN low as in the loop bench where that operating point fails), its own extracted ladder with the coils, and at the far end of that ladder a second inverter on a ladder of its own and the buffer with the driver. Its inputs are driven by the far-end waveform that the model predicts: the near-end harmonics of the previous run, to the ninth, passed through H(k f) in differential and common mode. The drive fades in from VCC over the first nanosecond and reaches the inputs through 50 ohm, raised by its drop across that resistor from the gate's input admittance in the last pass. Where the operating point from EN low fails, 30 and then 100 ohm are tried. The first run is driven by a 30 ps trapezoid through the ladder, the second by the far end of the gate's own transistor ladder, and each further pass by the model's own far end at the frequency just solved. Passes stop when f moves less than 0.1%, judged from the third pass on: the first two stand on runs driven by another waveform or at another frequency, and on the schematic at tt they agreed within 0.04% while the frequency was still 0.56% from where the passes settle. Each run takes the settled waveform from 1.4 ns over two periods; at tt a window from 1.6 ns over four periods moves t_g by 0.002 ps.

The fundamental of the gate's differential output against that of its input gives t_g. A limiting gate switches when its input crosses zero, and the ladder's dispersion shifts the third harmonic of the far-end waveform against its fundamental, so t_g under the loop's own waveform differs from the delay measured with clean ramps. This is why the gate bench, which drives 25 ps ramps and measures crossings, lies about 1% short of the loop (see the design failures).

## Supply pushing

Both supply ends, 2.375 and 2.625 V, run the gate from the drive settled at the corner's supply and pass again on the far end that each run implies, at least three passes and until f moves less than 0.01% a pass. TRIM's high level is the supply, as in the push bench, so the gate's own ladder and the model's take the bank's switches at the end's supply. The frequency settles slowly at a supply end, by a factor of 0.4 to 0.7 a pass, so each end's figure is where its last three passes lead, f_k + d_k r / (1 - r) with d_k the last change and r = d_k / d_(k-1), taken where 0 < r < 0.8. Where a supply end's operating point fails, the run steps 5 mV inside the range, and the bench prints the supplies used. Pushing is the magnitude of the frequency change over the 0.25 V span.

The model's pushing left out two terms, which runs on the schematic at tt, code 64, found:

| Model | Pushing at tt (MHz/V) |
|---|---|
| TRIM at the corner's supply, each end after one pass from the settled drive (the earlier model) | 6.6 |
| TRIM at each end's supply, one pass | 18.4 |
| TRIM at each end's supply, ends settled to 0.01% a pass | 26.5 |
| The same, each end where its passes lead | 28.9 |
| Push bench, steeper segment (its row) and over the span | 29.3, 25.9 |

TRIM's level alone moves the loop by 13.4 MHz/V (loop with every leaf at 2.5 V and TRIM at 2.375 and 2.625 V). The on switches' R_on moves the fundamental's phase through the ladder by 0.0007 rad over that span, worth 3.4 MHz/V, and the third harmonic's by 0.018 rad, which moves the gate's switching. The slow settling holds without the bank too: jali_ladder of 55badb9, which has none, gave 8.1 MHz/V after one pass and 12.8 after six, still moving, against 17.9 on the push bench's steeper segment and 15.6 over the span.

The same loop runs give the share of each leaf's supply (loop with that leaf held at 2.5 V): bias block 7.2, inverter 2.4, buffer -3.5, driver 0 and the ladder's VCC pin, its terminations, 6.6 MHz/V; the gate runs carry all of these. The off switches' bottom plates float, and in the push bench they rest where start-up leaves them (-0.08 V at 2.375 V and +0.005 V at 2.625 V on bit 5, tt), which takes 2.6 MHz/V off its pushing; with each plate held at GND through 100 kohm the loop gives 28.5 MHz/V over the span.

## Trim codes

The frequency at every code, 0 to 127, comes from the ladder with the bank at that code and the gate's lag solved at mid-scale, code 64, where the gate runs are. The gate is taken as a current source with its own output admittance Y_g at the near end, so that the near end's lag behind the gate's current follows the ladder's input admittance Y_in(f, code), which the bank moves:

    theta_L(f, code) + arg(Y_g + Y_in(f, code)) + 2 pi f t_i = pi,   t_i = t_g - arg(Y_g + Y_in(f_64, 64)) / (2 pi f_64)

At code 64 this is the phase condition above. Y_g comes from one more gate run, on the settled drive with the gate's ladder at code 0: the same input gives the same output current, so the near-end voltage goes as 1/(Y_g + Y_in), and the two runs give Y_g (82 to 92 ohm with 7 to 9 fF, mostly the inverter's 100 ohm loads). Taking the near-end voltage itself as the reference, as the gate's lag does at mid-scale, gave f(0)/f(127) of 1.221 against the transistor loop's 1.173 at tt, and rising steps of 0.7% at the carries.

The loop bench's own deck runs at code 0 and 127 beside mid-scale (`alterparam trim_code`, then `reset`), each to 24.5 ns, with the frequency from 14 to 24 ns, and each refused unless every cycle there has full swing and its period lies within 2% of the others. The range margins take three sigma of mismatch, S = 0.57%, from the mismatch row at tt (0.19%) of the CI run that the README names, against the UWB channel centre of 3993.6 MHz. The table is written as `trim_codes.csv` in the bench's run folder.

The figures below are from the schematic (`signoff sim signoff/jali_loop.toml model --corner X --samples 0 --schematic`), since the bank's layout is not drawn yet; the push bench ran the same way. The bench took 136 s at tt before the bank and the runs at the range ends; each run is now heavier by the bank's 92 switches and MIMs in each ladder, the loop runs are three of 24.5 ns in place of one of 40.5 ns, and the gate runs are about fifteen of 2 ns in place of eleven of 2.7 ns.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model at code 0, 64, 127 (GHz) | 4.7153, 4.2939, 3.9772 | 4.5261, 4.1177, 3.8138 | 4.9575, 4.5204, 4.1875 |
| Loop at code 0, 64, 127 (GHz) | 4.7234, 4.3322, 4.0268 | 4.5243, 4.1535, 3.8639 | 4.9862, 4.5621, 4.2347 |
| Model error at code 0, 64, 127 | 0.17%, 0.89%, 1.23% | 0.04%, 0.86%, 1.30% | 0.58%, 0.91%, 1.12% |
| Largest step, model | 0.19% | 0.20% | 0.21% |
| Range margin low, high | 17.6%, -1.41% | 12.6%, 2.70% | 24.1%, -6.64% |
| Model pushing at code 64 (MHz/V) | 28.9 | 25.5 | 29.0 |
| Push bench, steeper segment and span (MHz/V) | 29.3, 25.9 | 31.2, 27.2 | 29.7, 26.8, from its waveforms, since its figures refuse f above 4.5 GHz |
| Bench time, one core (s) | 242 | 203 | 215 |

The model's steps do not follow the loop's at the carries. At tt the loop, run at codes 0, 7, 8, 15 and 16, gives -0.138% a step over codes 0 to 7 and -0.255% and -0.069% at the carries to 8 and 16, where the model gives -0.19%, -0.06% and +0.13%. At code 0 the model moves f by -0.071%/fF at node 3, which holds bits 0 to 2, and by -0.060%/fF on the mean of nodes 1 to 5; the loop moves it by -0.050% and -0.051%/fF. So the model's `trim_monotonic` of 0 comes from its carries, and its steps judge the bank only to about 0.2%. The AC runs hold the off switches' bottom plates at GND, where the loop leaves them at -0.1 to 0 V after start-up, which lowers its frequency by about 0.08% at mid-scale.

## Phase-noise estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the phase noise is an estimate. A `.noise` run holds the gate at its switching point (both inputs at the far end's mean level) with the bias on, its own ladder and the second inverter at the far end, and integrates the differential noise at P6 from 1 MHz to 100 GHz. That voltage divided by the slope of the predicted far-end waveform at its zero crossing is the timing error of one edge. Each half period adds one such error, so the period variance is twice the edge variance, and the timing diffuses at c = variance times f. The single-sideband phase noise at offset df is then

    L(df) = f^2 c / (pi^2 f^4 c^2 + df^2)

The estimate assumes that successive edges are independent and that the noise at the switching point stands for the noise during the whole edge. It leaves out flicker noise and its upconversion (so the 1/df^3 region), the cyclostationary change of the noise over the period, noise on VCC and IREF, the buffer's and driver's noise and load (their operating point with both inverters and the bias on does not converge at fast_hot), and the input-referred noise of the next gate's base resistance, which lies inside the device and not on P6.

## Figures

The bench prints, at each corner:

| Figure | Meaning |
|---|---|
| `model_freq_ghz` | the model's frequency at the corner's supply |
| `loop_freq_ghz` | the loop bench's own deck run on the same netlists to 24.5 ns, its frequency from 14 to 24 ns; on the loop runs of the CI run on a521b42 this moves the frequency by less than 2e-5 against 20 to 40 ns |
| `freq_err_pct` | the magnitude of the model's error against the loop, in percent |
| `model_gate_delay_ps`, `model_ladder_delay_ps` | t_g and theta_L / (2 pi f) at the solution, which add to the half period |
| `model_ladder_low_delay_ps` | the ladder's delay at 100 MHz, for comparison with its delay at f |
| `model_mhz_per_v` | the model's supply pushing |
| `pn_1mhz_dbc` | the phase-noise estimate at 1 MHz offset |
| `ladder_gain_error_pct`, `ladder_phase_error_deg` | H at the fundamental against the gate run's own transistor ladder |
| `far_load_ff`, `far_load_ohm` | the far-end inputs' admittance as capacitance and parallel resistance |
| `near_source_ohm`, `near_source_ff` | the gate's own output admittance Y_g at the near end, as parallel resistance and capacitance |
| `model_current_delay_ps` | t_i, the gate's lag referred to its output current |
| `model_code0_ghz`, `model_full_ghz` | the model at code 0 and 127 |
| `trim_step_pct` | the largest of \|f(c+1)/f(c) - 1\| over the codes, in percent |
| `trim_monotonic` | 1 if the model's f falls at every step |
| `loop_code0_ghz`, `loop_full_ghz` | the loop deck at code 0 and 127, as `loop_freq_ghz` |
| `freq_err_code0_pct`, `freq_err_full_pct` | the model's error against those runs |
| `trim_low_margin_pct` | 100 (f_loop(0) (1 - S) / 3993.6 MHz - 1) |
| `trim_high_margin_pct` | 100 (1 - f_loop(127) (1 + S) / 3993.6 MHz) |
