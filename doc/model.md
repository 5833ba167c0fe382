# Loop model

The model predicts the loop's frequency from the ladder's terms and from the gate's delay under the far-end waveform that the ladder gives it, both at the corner being judged. It also gives supply pushing and an estimate of phase noise. It lives in `model/` and runs as the `model` bench of `signoff/jali_loop.toml`, which compares it with the transistor loop at every corner.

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
| Far-end termination | the rppd of P6 and N6 at the corner | the same AC run |
| Far-end inputs | the inverter's and buffer's input admittance at the fundamental, as a conductance and a capacitance | the gate run below, from the gate's current through its source resistor and the buffer's through 1 ohm |

Capacitance between two line nodes of one side is counted at both nodes as if to ground. Capacitance between the P and N node of one section counts twice, as it does in differential drive. The near end's shunt does not enter H, because the gate run drives the real ladder and so carries it.

## Gate

The gate's lag comes from a transient run of jali_inv at the corner, with the real bias block (EN held high, so the run starts with the tails on and START low, or from EN low as in the loop bench where that operating point fails), its own extracted ladder with the coils, and at the far end of that ladder a second inverter on a ladder of its own and the buffer with the driver. Its inputs are driven by the far-end waveform that the model predicts: the near-end harmonics of the previous run, to the ninth, passed through H(k f) in differential and common mode. The drive fades in from VCC over the first nanosecond and reaches the inputs through 50 ohm, raised by its drop across that resistor from the gate's input admittance in the last pass. Where the operating point from EN low fails, 30 and then 100 ohm are tried. The first run is driven by a 30 ps trapezoid through the ladder, the second by the far end of the gate's own transistor ladder, and each further pass by the model's own far end at the frequency just solved. Passes stop when f moves less than 0.1%.

The fundamental of the gate's differential output against that of its input gives t_g. A limiting gate switches when its input crosses zero, and the ladder's dispersion shifts the third harmonic of the far-end waveform against its fundamental, so t_g under the loop's own waveform differs from the delay measured with clean ramps. This is why the gate bench, which drives 25 ps ramps and measures crossings, lies about 1% short of the loop (see the design failures).

## Supply pushing

Both supply ends, 2.375 and 2.625 V, run the gate on the drive settled at the corner's supply and then once more on the far end that this run implies, so the far-end swing follows the supply. The model solves f again at each. Where a supply end's operating point fails, the run steps 5 mV inside the range, and the bench prints the supplies used. Pushing is the magnitude of the frequency change over the 0.25 V span. Both ends take the same passes from the same drive, so the remainder of the settling drops out of the slope.

## Phase-noise estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the phase noise is an estimate. A `.noise` run holds the gate at its switching point (both inputs at the far end's mean level) with the bias on, its own ladder and the second inverter at the far end, and integrates the differential noise at P6 from 1 MHz to 100 GHz. That voltage divided by the slope of the predicted far-end waveform at its zero crossing is the timing error of one edge. Each half period adds one such error, so the period variance is twice the edge variance, and the timing diffuses at c = variance times f. The single-sideband phase noise at offset df is then

    L(df) = f^2 c / (pi^2 f^4 c^2 + df^2)

The estimate assumes that successive edges are independent and that the noise at the switching point stands for the noise during the whole edge. It leaves out flicker noise and its upconversion (so the 1/df^3 region), the cyclostationary change of the noise over the period, noise on VCC and IREF, the buffer's and driver's noise and load (their operating point with both inverters and the bias on does not converge at fast_hot), and the input-referred noise of the next gate's base resistance, which lies inside the device and not on P6.

## Figures

The bench prints, at each corner:

| Figure | Meaning |
|---|---|
| `model_freq_ghz` | the model's frequency at the corner's supply |
| `loop_freq_ghz` | the loop bench's own deck run on the same netlists, from 20 to 40 ns |
| `freq_err_pct` | the magnitude of the model's error against the loop, in percent |
| `model_gate_delay_ps`, `model_ladder_delay_ps` | t_g and theta_L / (2 pi f) at the solution, which add to the half period |
| `model_ladder_low_delay_ps` | the ladder's delay at 100 MHz, for comparison with its delay at f |
| `model_mhz_per_v` | the model's supply pushing |
| `pn_1mhz_dbc` | the phase-noise estimate at 1 MHz offset |
| `ladder_gain_error_pct`, `ladder_phase_error_deg` | H at the fundamental against the gate run's own transistor ladder |
| `far_load_ff`, `far_load_ohm` | the far-end inputs' admittance as capacitance and parallel resistance |
