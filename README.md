# jali-loop

jali-loop is a 4 GHz delay-line oscillator hard macro for IHP SG13G2. It times the pulse generator of an impulse-radio UWB transmitter and runs only while enabled. A six-section differential constant-k LC ladder is closed by an inverting npn13G2 CML gate, so the loop runs at f = 1/(2(T_D + t_g)). The ladder's delay T_D is set by coils and MIM capacitors rather than by the supply, which keeps the frequency still on a noisy rail. A CML buffer taps the far end of the ladder and drives an open-collector output stage, and a mirror fed from an outside reference current biases every tail.

```
          P0/N0                                    P6/N6
 +--> jali_inv --> [ C | L | C | L | ... 6 sections | C ]--+--> jali_buf --> jali_driver --> OUTP/OUTN
 |    (inverts)          jali_ladder + jali_coils          |                 (open collector,
 +---------------------------------------------------------+                  50 ohm to VCC each)
   jali_bias: IREF filter, switched mirror --> NB, VC to every tail; START and NS to the hold on P0
```

Each side of the ladder is a 100 ohm line of six sections, 1.41 nH coils with k = 0.4 (1.97 nH differential) and 192 fF cap_cmim capacitors, for 19.7 ps a section. The near end carries 35 fF of MIM beside 58 fF of drawn inverter output, and the far end carries no MIM, because the inverter and buffer inputs (85 fF at tt) and the return of P6 and N6 (15 fF) already fill its half section. The gate adds only 8 to 9 ps of fundamental lag to the 128 ps half period (loop model), because its pair runs at half the peak-fT density, and each base sits 0.2 V under the line through a MIM-bypassed level shift. While EN is high and START is still high, a hold sink of 22 units pulls OUTP down so the loop rests in one defined state. START falls 6.6 to 7.5 ns after EN rises, at least 2.86 ns after NB and VC have settled, and the released edge circulates at the fundamental. The first enable after power-up needs EN low for 300 ns once VCC and IREF are up, because the IREF filter and the mirror start from zero.

## Results

Every figure below comes from `signoff run signoff/jali_loop.toml` in CI's `make test`, run on 2026-12-25 on commit b429c5d in a clean clone with an empty HOME. Every row simulates Magic's extraction of the whole drawn core, jali_core, with its five leaves, the trim bank and the wiring between them, and the coils' lumped model with its lead estimates around it; the trim code is tied to mid-scale, 64. The model's rows come from the `model` bench of the same run, which runs the loop model and the transistor loop on the same extracted netlists at each corner. The schematic column comes from `make schematic` on the circuits of c4974be, before the ladder went to the coil pitch and gained its trim bank, and was not run again; it stands only as the schematic's last record. The mismatch row was not run on the schematic.

| Row | Limit | tt | slow_cold | fast_hot | Schematic, `make schematic` on c4974be (tt / slow_cold / fast_hot) |
|---|---|---|---|---|---|
| Frequency (GHz) | 3.5 to 4.5 | 3.957 (3.947 at 0 C, 3.985 at 85 C) | 3.802 (3.839 at 85 C) | 4.159 (4.118 at 0 C) | 4.182 / 3.965 / 4.390 |
| Frequency sigma over mean, 30 seeds | at most 0.5% | 0.20% | | | not run |
| Supply pushing (MHz/V) | at most 80 | 24.0 | 23.3 | 28.9 | 17.8 / 13.6 / 31.3 |
| Period modulation at 100 MHz, TRIM inputs from a ripple-free supply (ps) | at most 0.3 | 0.015 | 0.023 | 0.030 | 0.049 / 0.061 / 0.065 |
| Peak differential output swing (mV) | at least 300 | 393 | 389 | 387 | 395 / 391 / 391 |
| Time to 90% of swing after EN (ns) | at most 20 | 7.04 | 7.61 | 6.74 | 6.17 / 6.64 / 5.93 |
| Power, enabled (mW) | at most 60 | 47.3 | | | 47.3 |
| Largest HBT VCE (V) | at most 1.5 | 1.33 | 1.33 | 1.30 | 1.32 / 1.34 / 1.29 |
| Good cycles from 20 to 40 ns | at least 70 | 79 | 76 | 84 | 83 / 80 / 87 |
| Model frequency error | at most 2% | 0.42% | 0.45% | 0.30% | 1.12% / 1.05% / 1.16% |
| Phase noise at 1 MHz (stretch, estimate) | at most -95 dBc/Hz | -93.5 | -94.5 | -91.5 | -93.2 / -94.2 / -90.8 |

Supply pushing rose from 10.5, 5.8 and 39.9 MHz/V (CI on c4974be) because the trim bits' high level is VCC, so each switch's on resistance, and with it the ladder's phase, follows the supply. The stretch row on phase noise is missed at every corner; a stretch row gates nothing. The project's own rows in the same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| restart_polarity, restart_periods (EN low for 2, 10 and 50 ns) | 1 | 1, 1 | 1, 1 | 1, 1 |
| release_margin: NB and VC settled before START falls, every enable (ns) | at least 0 | 3.10 | 3.06 | 2.86 |
| hold_still: output with START held high (mV peak to peak) | at most 30 | 2.03 | 1.78 | 2.35 |
| poweron_startup, poweron_release: first enable 300 ns after power-up, time to 90% of swing, margin from NB and VC settling to START falling (ns) | at most 20, at least 0 | 7.15, 3.02 | 7.90, 3.15 | 6.77, 2.84 |
| swing_temperature_ends at 0 and 85 C (mV) | at least 300 | 397, 379 | 389, 369 | 406, 387 |
| vce_temperature_ends at 0 and 85 C (V) | at most 1.5 | 1.35, 1.28 | 1.33, 1.27 | 1.37, 1.30 |
| vbc_temperature_ends at 0 and 85 C (V) | at most 0.3 | 0.165, 0.151 | 0.174, 0.156 | 0.182, 0.164 |
| inverter_sign | 1 | 1 | 1 | 1 |
| trim_low: loop at code 0, less three sigma, over 3993.6 MHz (%) | at least 1 | 6.02 | 1.92 | 11.41 |
| trim_high: loop at full code, plus three sigma, under 3993.6 MHz (%) | at least 1 | 6.49 | 10.11 | 1.83 |
| trim_step: largest step between codes, model (%) | at most 0.15 | 0.163, open | 0.168, open | 0.170, open |
| trim_monotonic: model falls at every step | 1 | 0, open | 1 | 0, open |
| trim_model_code0, trim_model_full: model against loop (%) | at most 1 | 1.09 open, 0.14 | 1.12 open, 0.10 | 0.87, 0.13 |
| div_divides, div_rests (5 and 4 GHz) | 1 | 1, 1 | 1, 1 | 1, 1 |
| div_on_current, DIVEN high, pre-amp excluded (mA) | at most 3 | 1.33 | 1.25 | 1.35 |
| div_off_current, DIVEN low, pre-amp excluded (uA) | at most 10 | 0.0001 | 0.0001 | 0.0006 |
| div_vce, div_vbc at 0 and 85 C (V) | at most 1.5, 0.3 | 1.29, 0.25 | 1.38, 0.25 | 1.20, 0.21 |

The rows marked open are in `signoff/pending` with their attempt. The divider's rows judge jali_div alone on its bench, on its schematic, since it is not drawn or wired into the core yet.

The drawn core (`signoff run signoff/jali_core.toml`, same CI run) ends SIGNOFF PASS: drc, lvs and pex of jali_core as one cell with its five leaves and the trim bank, its LEF with the TRIM pins, its function row on the extracted core at every corner, and its planted layout fault. jali_loop ends SIGNOFF OPEN: 30 of 33 spec items met and the three trim rows above open, with the faults below. `signoff run signoff/jali_crossing.toml` (same CI run) ends SIGNOFF PASS: its one row, `vce_crossing`, holds the loop's largest VCE at or below 1.5 V with fast MOS and HBTs against the high resistor and MIM corners at 0 C and 2.625 V, where the bias kicks carry their most charge against the lowest settled NB. It gives 1.344 V, on the hold cascode, with the driver's off device under it. `make crossings` was last run before the core was wired, so `doc/crossings.md` describes the earlier design and does not hold the trim ends.

CI on commit b429c5d took 89 min 23 s (5363 s) in a clean clone with an empty HOME, alone on a machine of 8 cores, with the three configurations run at once: far over the 25-minute aim. jali_loop's sign-off stage took 3231 s and its faults 2011 s. The faults stage did the same work as in the CI run on 94f6418, which took 42 min 57 s with 1590 s and 934 s on another machine, so this machine ran 2.15 times slower, and the sign-off stage took 2.03 times as long with the power-on bench and the enable crossing added. The stage is CPU-bound: the 39 loop runs (the corners, the temperature ends and the 30 mismatch samples, whose 40.5 ns and 2 ps step the rows fix) take most of it, the model bench runs the loop at three codes as well as its gate passes, and the faults run the frequency row's seven loop runs and the model bench at three corners. The power-on bench takes 100 ps steps through its quiet wait, and adds 3 runs of about 3 minutes. Earlier runs of the same benches varied by 7 minutes with the machine's load (21 min 59 s on 6c3be31, 29 min 16 s on c4974be).

Four faults are planted. Each is a patch under `tests/faults/` that signoff applies to a copy of the project. In the same CI run three were caught and one is a listed miss:

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| inverter_double_inversion | jali_loop | the inverter's OUTP and OUTN labels swapped in its drawing, so the core's routes, which follow the labels, wire two inversions | row `inverter_sign` |
| ladder_cap_copied | jali_loop | node 3's fixed capacitors given the near-end size, which raises the loop 4.8% at fast_hot, to 4.361 GHz | missed by row `frequency`, whose 3.5 to 4.5 GHz it stays inside; listed in `signoff/pending` |
| ladder_cap_copied_trim | jali_loop | the same patch | row `trim_high`: -1.90% at fast_hot |
| ladder_strap_without_via | jali_core | the TopMetal2 strap over each edge node's capacitor drawn without its TopVia2 cuts | lvs |

Still listed in `signoff/pending`: the agreement of the gate bench with the loop (last figures from the CI run on c4974be: -0.08% at tt, +0.07% at slow_cold, +0.85% at fast_hot, the crossings not run since the level shifts were drawn); the three trim rows above; the capacitor fault's miss against the frequency row; the divider's drawing and its two rows with the loop (`divider`, `divider_pull`), not built; and the trim fault, not entered until `trim_monotonic` is met.

## Trim

A seven-bit bank of switched cap_cmim capacitors on the ladder's inner nodes, P and N alike, sets the frequency by code, so that a calibration can bring the loop to a UWB channel centre such as 3993.6 MHz (104 times a 38.4 MHz crystal). Code 0 is the fastest. Each branch is a MIM from the line to its bottom plate and an hv nmos switch from the plate to GND, gated by its TRIM bit at VCC level; with the bit low the plate rests at GND through the off switch, and no path carries DC in either state. Bits 0 to 2 sit at node 3, bits 3 to 6 are split over nodes 1 to 5, and each branch's MIM is sized so that its on-off step at 4 GHz is its binary share of 2.76 fF a step (`tools/trim_sizes.py`, AC runs of the kit devices at tt). Each switch keeps the branch's Q at 15 at 4 GHz. `cells/jali_ladder.spice` gives the reason beside each size.

| Bit | Nodes | Step a branch (fF) | MIM (um) | Switch w (um), fingers | Branch on / off at tt (fF), AC run of the kit devices by `tools/trim_sizes.py` on 8c944b3 |
|---|---|---|---|---|---|
| 0 | 3 | 2.76 | 1.60 | 2.6, 1 | 4.06 / 1.30 |
| 1 | 3 | 5.52 | 2.17 | 4.7, 2 | 7.35 / 1.82 |
| 2 | 3 | 11.04 | 3.08 | 9.3, 2 | 14.61 / 3.60 |
| 3 | 1 to 5 | 4.42 | 2.01 | 4.0, 2 | 6.33 / 1.55 |
| 4 | 1 to 5 | 8.83 | 2.75 | 7.4, 2 | 11.69 / 2.87 |
| 5 | 1 to 5 | 17.66 | 3.91 | 14.9, 2 | 23.38 / 5.77 |
| 6 | 1 to 5 | 35.33 | 5.51 | 29.3, 4 | 46.07 / 10.82 |

The model bench of the CI run named above gives the loop model's f over every code at each corner, on the extracted core, (`trim_codes.csv` in each run folder), and runs the transistor loop at code 0 and full code:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Transistor loop, extracted, at code 0 / 64 / 127 (GHz) | 4.258 / 3.957 / 3.713 | 4.094 / 3.802 / 3.570 | 4.475 / 4.159 / 3.898 |
| Loop model at code 0 / 64 / 127 (GHz) | 4.305 / 3.974 / 3.718 | 4.140 / 3.819 / 3.573 | 4.514 / 4.172 / 3.903 |
| Range, loop code 0 over full code | 1.147 | 1.147 | 1.148 |

![trim codes](doc/trim_codes.png)

The curve is `doc/trim_codes.png`, drawn by `tools/trim_plot.py` from those tables. Both ends of the range keep their 1% margin at every corner, but the steps and the bit carries are not yet within the plan: the largest model step is 0.16 to 0.17% against 0.15%, at the low codes where the capacitance is least, and the model rises at the carries into bits 3 and 4 at tt and fast_hot. In spot loop runs on the schematic before the bank was drawn (signoff sim at tt, while the model was extended) the loop itself stepped 0.138% a code over codes 0 to 7 and 0.255% from 7 to 8, so the three bits at node 3 weigh less in the loop than their share. The model's error at code 0 is 0.87 to 1.12%, against 0.10 to 0.14% at full code. These rows stand in `signoff/pending`.

## Loop model

The model in `model/` predicts the frequency from the ladder's terms and the gate's lag, both at the corner being judged, and `doc/model.md` gives its equations. It reads L, k and the coil loss from `jali_coils`, the capacitors and wiring from the extracted `jali_ladder` that signoff hands it, and the wiring at the line's ends from `cells/jali_joins.spice`, chains the six sections as ABCD matrices, and solves the loop's phase condition theta_L(f) + 2 pi f t_g = pi. The gate's lag t_g comes from transient runs of jali_inv with the real bias block and real loads, driven by the far-end waveform that the model itself predicts, repeated until the frequency settles. The `model` bench then runs the loop bench's own deck on the same netlists and prints the error. The figures below are from the CI run named above.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model frequency at mid-scale (GHz) | 3.974 | 3.819 | 4.172 |
| Loop frequency, same run, 14 to 24 ns (GHz) | 3.957 | 3.802 | 4.159 |
| Error | 0.42% | 0.45% | 0.30% |
| Gate lag t_g at the fundamental (ps) | 7.13 | 6.64 | 7.04 |
| Ladder phase delay at f (ps) | 118.68 | 124.28 | 112.82 |
| Model pushing, 2.375 to 2.625 V (MHz/V) | 22.8 | 21.4 | 29.2 |
| Push bench, steeper segment, row `pushing` (MHz/V) | 24.0 | 23.3 | 28.9 |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -93.5 | -94.5 | -91.5 |

The model's pushing now lies within 8% of the push bench at every corner. Two terms were missing: the trim bits' high level follows VCC, which moves each switch's on resistance and with it the phase of the ladder's third harmonic, and a supply end's frequency settles only by 0.4 to 0.7 of its error a pass, so the ends now take at least three passes and the limit of their passes. The model also treats the gate's near end as a current source with its own output admittance, from one gate run at code 0, which carries it across the range (`doc/model.md`).

The gate bench times single edges from a settled line with 25 ps ramps (t_g = 6.62 ps and T_D = 121.4 ps at tt in the CI run on c4974be). In the loop the ladder runs periodically and delays the far end's third harmonic by more than three times the fundamental's lag, so the far-end waveform crosses zero later against its fundamental, and the model's fundamental lag is the larger. The half period is the ladder's phase delay plus that lag.

The phase noise is an estimate, because ngspice has no periodic noise analysis. A `.noise` run holds the gate at its switching point with its loads, and the far end's integrated noise over the slope of the far-end waveform gives one edge's timing error. `doc/model.md` lists what the estimate leaves out (flicker noise, the noise's change over the period, supply and IREF noise, the buffer and driver). The level shifts' resistors add noise at the bases, which is the likely cause of the 1.6 to 2.3 dB loss against the run on df82044.

## Layout rules

`tools/rules.py` measures two of the kit's layout rules on each drawn GDS, as the project's own check beside signoff's drc. `make test` runs it after `make layout`. LU.b requires every point of an N+ area in PWell to lie within 20 um of a substrate tie. The wide-line spacing rules require 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run both pass 10 um, and 5 um beside TopMetal2 wider than 5 um over 50 um. The table gives the worst figure of each on the layouts of the CI run, with no violation anywhere ("-" where no wide line faces metal over the run).

| Cell | LU.b, largest distance to a tie (um) | M1.e (um) | M2.e | M3.e | M4.e | M5.e | M5.f |
|---|---|---|---|---|---|---|---|
| jali_inv | 15.30 | 0.275 | 0.250 | 0.540 | 0.340 | 0.400 | 2.000 |
| jali_buf | 11.08 | 0.930 | 0.440 | 2.000 | 4.430 | 0.400 | 2.000 |
| jali_driver | 12.28 | 1.150 | 0.440 | 2.000 | - | - | - |
| jali_bias | 14.10 | 0.670 | 0.800 | 0.300 | 10.400 | 1.200 | 10.400 |
| jali_ladder | no N+ in PWell | 1.530 | 3.430 | 8.000 | 8.000 | 6.430 | 26.000 |
| jali_core | 15.30 | 0.275 | 0.250 | 0.300 | 0.340 | 0.400 | 2.000 |

The script is stricter than the kit's deck in two places. The deck passes an N+ area if any part of it lies within reach of a tie, and it does not see the space between two wide lines, because the neighbour's own edge shields it. The script measures both.

## Logic

The macro contains no clocked logic. Its only gates are the static CMOS stages in jali_bias that buffer EN and time START, and they are simulated as transistors in every bench. No logic bench, logic flow or logic fault applies.

## Layout

`make layout` runs one gdstk script a leaf under `layout/`, which places the kit's PCells (exported flat by KLayout through `layout/pcell.py`) and draws their wiring, and then `layout/jali_core.py`, which places the five leaves and draws every join between them. GDS goes to `build/gds/` and is never committed. `make lef` writes the core's abstract to `build/lef/`.

| Leaf | Size (um) | Area (um2), signoff lvs in the CI run on b429c5d | Drawn matching |
|---|---|---|---|
| jali_inv | 111.6 x 56.6 | 6317 | pair P N N P P N N P with crossed output tracks, hold path mirrored, tail and sink arrays with dummies, base shifts with their MIMs mirrored in a column beside the pair |
| jali_buf | 44.6 x 49.7 | 2218 | pair P N N P, loads side by side, tail array with dummies, base shifts with their MIMs mirrored beside the pair |
| jali_driver | 55.4 x 55.1 | 3052 | pair as two Nx=4 devices a side on one centroid, 16 tail units with a dummy column at each end |
| jali_bias | 177.9 x 103.4 | 18399 | reference and copy side by side, mirror diode between the NB and VC outputs, NB replica as a tail unit with dummies |
| jali_ladder | 535.0 x 141.7 | 75810 | one group a node at the coil pitch, N and P between two dummies on a Metal5 ground plane; nodes 0 to 2 on the bottom edge, 3 on the right, 4 to 6 on the top, coil ports on TopMetal2 |
| jali_core | 862.5 x 141.7 | 122212 | the five leaves wired: bias block on the left, inverter under the driver and buffer in the middle column, ladder on the right over the core's whole height |

The core places jali_bias at the left edge, jali_inv at the foot of the middle column with jali_driver (mirrored) and jali_buf above it, and jali_ladder to the right, with its near-end exits centred on the inverter's outputs; the ladder spans the core's height, so its coil ports lie on the core's edges. Each join is a named route in `layout/jali_core.py`, and the script prints each net's drawn length; the lengths below are from `make layout` in the CI run on b429c5d. Each P and N pair uses the same layers at equal length, within 0.5 um, or the script stops.

| Route | Layers | Drawn length (um) |
|---|---|---|
| NB, VC | Metal5 trunk in the left channel, Metal2 along the row gap, Metal3 down the driver gap, Metal2 and Metal1 links into the driver and buffer | 161.2, 167.8 |
| NS, START | Metal5 trunks in the left channel, stubs on each port's metal | 97.4, 61.9 |
| P0, N0 | Metal3 from the inverter, TopMetal1 trunk, TopMetal2 into the ladder | 22.5, 22.5 |
| P6, N6 | TopMetal2 from the ladder, TopMetal1 trunk, stubs to the inverter (Metal2) and the buffer (Metal3) | 115.0, 115.0 (trees) |
| BUFP, BUFN | Metal4 down from the buffer, Metal3 across the row gap, Metal4 up the driver gap | 65.9, 65.9 |
| OUTP, OUTN | Metal3 out of the driver, Metal4 up to the top edge, 4 um wide | 27.4, 27.4 |
| VCC | TopMetal1 band along the top edge, straps down to the bias block, buffer and (through the driver gap) inverter | |
| GND | TopMetal2 band along the bottom edge, TopMetal2 straps down from the driver row | |

The inverter takes INP under INN, and the buffer's inputs are spread wider than the ladder's far end, so the two trunks span different heights. The shorter trunk runs on past its top by the difference, which evens the two trees' length, and their extracted wiring is 18.7 and 19.5 fF (`cells/jali_joins.spice`).

NB is a voltage bias, so the drop in the ground between the NB replica in jali_bias and each tail row adds to that row's VGS (finding 22 of the design review). Each tail row's ground rail reaches the TopMetal2 band through via stacks along its whole free length, and the driver row through TopMetal1 plates with wide TopVia2 arrays. `layout/jali_core.py` adds up the cuts and sheets of each path with the kit's Magic extraction values (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1, 1.1 ohm a TopVia2, 11 mohm/sq TopMetal2) and stops if any drop reaches 1 mV at running current. The table is its output in the same CI run. The drops are a hand estimate, since the extraction carries no wire resistance, and they leave out each leaf's own rail.

| Tail row | Running current (mA) | Path to the band (mohm) | Drop (mV) |
|---|---|---|---|
| jali_inv | 6.2 | 38 | 0.24 |
| jali_driver | 8.0 | 71 | 0.57 |
| jali_buf | 3.0 | 95 | 0.29 |
| jali_bias (replica) | 0.6 | 55 | 0.03 |

The coil ports sit on the core's edges at the pitch of the coil footprint that `cells/jali_coils.spice` states: interwound pairs 160 um across on TopMetal2 (1.44 nH a winding by the modified Wheeler formula), 170 um apart, 10 um off the core's edge. Sections 1 to 3 lie below the core and 4 to 6 above it, so the line runs out along the bottom edge, round the right edge at node 3 and back along the top edge to the inverter and buffer. Each node's N and P ports lie side by side, 13.27 um apart, with the node's two capacitors between a dummy on each side right behind them. The positions are from `make layout` on the commit of the CI run named above:

| Node | Edge | N port (um) | P port (um) |
|---|---|---|---|
| 0 | bottom | x 350.8 | x 364.1 |
| 1 | bottom | x 520.8 | x 534.1 |
| 2 | bottom | x 690.8 | x 704.1 |
| 3 | right | y 64.2 | y 77.5 |
| 4 | top | x 690.8 | x 704.1 |
| 5 | top | x 520.8 | x 534.1 |
| 6 | top | x 350.8 | x 364.1 |

Inside the ladder the near-end and far-end exits leave at the inverter's output level and between the inverter's and buffer's inputs. N lies left of P, so P runs 17.27 um further at each end, and N carries a dead-end spur of that length beside its exit; the script stops if a pair differs by more than 0.5 um. Each lead from a coil to its port is estimated in `cells/jali_coils.spice` with its length: 12 um across the gap for every node but node 3, and 85 um round the corner for the two pairs that meet at node 3 (self inductance by the straight-bar formula, the P-to-N coupling by the parallel-bar formula, 0.04 fF/um to the substrate). A parameter `coil_route` scales every estimate. `make routes` runs the loop and model benches at slow_cold and fast_hot with the estimates at half and at twice their value, on the extracted core (loop) and the loop model (model):

| Route estimates | Corner | Loop (GHz) | Model (GHz) | Model error (%) |
|---|---|---|---|---|
| x0.5 | slow_cold | 3.7030 | 3.7173 | 0.38 |
| x0.5 | fast_hot | 4.0768 | 4.0826 | 0.14 |
| x2 | slow_cold | 3.6565 | 3.6698 | 0.36 |
| x2 | fast_hot | 4.0224 | 4.0264 | 0.10 |

The frequency falls by 1.3% at both corners from half to twice the estimates, and the model follows the loop within 0.4% throughout. The table is `build/routes/table.md` from `make routes` on commit ac4c7de, with the circuits and layout of the CI run on 94f6418; the estimates at their own value are that run's figures.

The picture is `doc/jali_core.png`, drawn from the GDS by `tools/layout_png.py`.

![jali_core](doc/jali_core.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VCC | supply | 2.375 to 2.625 V |
| GND | ground | substrate, tails and ladder return |
| EN | input | CMOS level referred to GND and VCC. High runs the loop. Low stops it with every tail off, and the macro then draws only IREF |
| IREF | input | 100 uA into the pin, sunk by the macro from a source on VCC, present whether or not EN is high. At 85 uA the swing row fails at slow_cold and 85 C (see below) |
| OUTP, OUTN | output | open collectors, each into 50 ohm to VCC off the macro. OUTP rises with P6 |
| TRIM0 to TRIM6 | input | trim code, binary, TRIM6 the most significant bit, CMOS level referred to GND and VCC. Code 0 runs fastest; each step adds 2.76 fF a side to the ladder's inner nodes. Every bench ties the code to mid-scale, 64. Metal3 at the core's top edge |

IREF range. The IREF figures are the current into the pin. Every bench feeds the pin from a 100 uA source with 1 Mohm and 1 pF across it, so the pin carries (VCC - 1.1 V)/1 Mohm more, 1.3 to 1.5 uA, and every row holds there at every corner. At 85 uA the swing row fails at slow_cold and 85 C. The IREF sweep (`make iref`, `doc/iref_range.md`, run before the core was wired and the level shifts drawn, and not run since) gave a swing of 289 mV at 80 uA at slow_cold and 85 C. At 115 uA the ripple bench's operating point did not converge at tt, and at 130 uA it had not finished after 30 minutes at slow_cold, so the range above 100 uA is not established.

## Levels

The table gives each HBT's collector-emitter and base-collector voltage over the whole loop run at tt, from EN low through start-up to 40.5 ns, on the whole core's extraction. VCE min is taken over the oscillation from 20 ns. It was made by `python3 tools/levels.py` on the tt loop run of the CI run named above.

| HBT | VCE max (V) | VCE min (V) | VBC max (V) |
|---|---|---|---|
| jali_inv input pair, INP side | 1.16 | 0.83 | 0.15 |
| jali_inv input pair, INN side | 1.14 | 0.82 | 0.07 |
| jali_inv hold cascode on OUTP | 1.33 | 0.87 | 0.01 |
| jali_inv matched off cascode on OUTN | 0.42 | 0.10 | 0.01 |
| jali_buf pair, INP side | 1.12 | 0.72 | 0.16 |
| jali_buf pair, INN side | 0.96 | 0.72 | 0.16 |
| jali_driver pair, INP side | 1.21 | 0.78 | 0.10 |
| jali_driver pair, INN side | 1.20 | 0.78 | 0.10 |

Every base-collector junction stays at or below the design bound of 0.3 V, and the project's own row `vbc_temperature_ends` holds it there at 0 and 85 C at every corner. The inverter and buffer pairs take their bases 0.2 and 0.25 V under the line through a resistor carrying one tail unit and bypassed by a MIM, the buffer's loads sit 150 ohm under VCC, and the hold cascode's base follows the line's common mode. The largest VBC over the corners and temperature ends is 0.182 V, on the inverter's pair at fast_hot and 0 C, and the largest VCE is 1.37 V at the same point, on the hold cascode, against the 1.5 V limit. The bias kicks land at or under their settled values, so the tails do not overshoot at enable, and at the enable crossing (`signoff/jali_crossing.toml`) the largest VCE is 1.34 V, again on the hold cascode.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Python 3 and the `signoff` command. Two commands set up and run everything on a fresh machine:

```
bash .ci/run      # installs the Python packages, then runs make test
make sim          # the loop bench at typical, printing its figures
```

`make test` runs the unit tests of the measurement code and the model, builds the layout, measures the layout rules with `tools/rules.py`, checks `cells/jali_joins.spice` against the core's extraction, and then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. It runs both configurations at once, and the CI run named above took 42 min 57 s on 8 cores. These targets run outside CI:

| Target | Runs | Writes |
|---|---|---|
| `make tables` | the kit's HBT model over current density | `doc/hbt_tables.md` |
| `make crossings` | the loop, gate, ladder, output and bias benches at twelve crossing corners | `doc/crossings.md` |
| `make plots` | the loop bench at three temperatures a corner, the push bench, the ripple bench | the datasheet's curves in `doc/` |
| `make mismatch` | 30 fixed-seed mismatch samples of the loop bench at slow_cold and fast_hot | prints sigma over mean |
| `make iref` | every row at several IREF values | `doc/iref_range.md` |
| `make poweron` | the power-on bench with EN raised 200, 250, 300 and 1000 ns after the supply, at every corner at 0 and 85 C | `doc/poweron.md` |
| `make schematic` | the loop, push, ripple and model benches on the schematic at tt, slow_cold and fast_hot, two cores; the mismatch row is left out | `build/schematic/table.md`, the locked rows' schematic column |
| `make routes` | the loop and model benches at slow_cold and fast_hot with the coil lead estimates at half and twice their value | `build/routes/table.md` |
| `python3 tools/trim_sizes.py` | AC runs at 4 GHz of each trim branch at tt, slow_cold and fast_hot, sizing each MIM for its binary step | prints the trim table |
| `python3 tools/trim_plot.py --run-name NAME` | the model bench's f over every code at three corners, from a sign-off run's folders | `doc/trim_codes.png` |
| `make lef` | `tools/lef.py` on the core's GDS: pins from the port labels in the top cell, other metal as OBS; it stops, naming them, while any port of `cells/jali_core.spice` has no label | `build/lef/jali_core.lef` |
| `make joins` | `signoff extract` of the core and its leaves; the core's capacitance on each join less its leaves' (`make test` runs `make joins-check`, which fails when the file no longer matches the layout) | `cells/jali_joins.spice` |

`signoff` is the project's sign-off tool and must be installed. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row not met yet and every part not built yet.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: jali_inv, jali_ladder, jali_coils, jali_buf, jali_driver, jali_bias, jali_div (the divided output, not yet wired or drawn), and the levels above, jali_core (the five leaves wired) and jali_top (the core with its coils), and `jali_joins.spice`, the core's wiring as lumped loads for the benches that drive single leaves, written by `make joins` |
| `layout/` | the layout kit, the tail row and base level shift shared by several leaves, one gdstk script a drawn leaf, and the core's floorplan and routes |
| `benches/` | ngspice decks: loop, push, ripple, enable, hold and gate, and the cell benches ladder, output, bias, ends, bufin and div |
| `model/` | the loop model: netlist reader, ABCD ladder, phase condition, phase-noise estimate, and the `model` bench that runs its decks |
| `tools/` | measurement code that turns a run's waveforms into figures, the layout rule script, the level table, the HBT tables, the crossings, curves, IREF and mismatch scripts, the layout picture, the LEF writer, the joins writer and the schematic column |
| `tests/` | unit tests of the measurement code, the model and the rule script on synthetic inputs and small layouts generated in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the macro's and the drawn core's configurations, their locked limits, the enable crossing's configuration and the pending list |
| `doc/` | the datasheet and its curves, the model's description, HBT tables, the crossings, IREF and power-on tables, the core's picture, the design review and the design failures |

## Benches

| Bench | Run | Figures |
|---|---|---|
| loop | EN rises at 1 ns, 40.5 ns in all | good_cycles, freq_ghz, swing_mv, t90_ns, vce_max_v, vbc_max_v, power_mw, energy_pj (EN to 90% of swing) |
| push | three runs at 2.375, 2.5 and 2.625 V, 25 ns each, each refused unless every cycle of its second half is at the fundamental with full swing | mhz_per_v, the larger segment slope |
| ripple | 20 mV at 100 MHz at the VCC pin through 1 ohm and 1 nH, 50 ns in all, the source raised by its own drop (operating point with a 10 Gohm shunt on every node), refused unless every cycle from 20 ns is at the fundamental with full swing | pm_pp_ps, pin_mean_v, pin_ripple_mv, tail_ripple_pp_pct (driver tail, from its loads) |
| enable | EN low for 2, 10 and 50 ns between runs | same_polarity, first_periods_ok, start_delay_ns, tail_settle_ns and release_margin_ns over every enable |
| hold | START and NS held on from the bench for 25 ns | hold_pp_mv |
| poweron | VCC, the IREF source and TRIM6 rise from zero in 10 ns, and EN rises a wait later (`.param wait`, 300 ns), 25.5 ns before the end | t90_ns against the swing 20 to 25 ns after EN, swing_mv, start_delay_ns, tail_settle_ns, release_margin_ns against NB and VC at the end of the run |
| model | the loop model's gate runs (real bias and loads, driven by the predicted far-end waveform), a `.noise` run and the loop bench's own deck, at each corner | freq_err_pct, model_freq_ghz, loop_freq_ghz, model_mhz_per_v, pn_1mhz_dbc and the model's terms |
| gate | jali_inv driving the ladder, fed through 100 ohm, its far end loaded by a second inverter with its own ladder and by the buffer and driver | inverts, tg_ps, td_ladder_ps, half_period_ps, hold_gain |
| ends, bufin | the line's ends forced at their mid level with a differential AC drive at 4 GHz | c_near_ff, c_far_inv_ff, c_buf_ff, the device and leaf wiring capacitance of each end |
| bias | EN low for 2, 10 and 50 ns, runs at both supply ends, 100 MHz ripple | settling and release margin after every enable, tail current at 2.375 and 2.625 V and its slope, tail ripple |
| div | jali_div alone, on its schematic: BUFP and BUFN levels through the buffer's own loads at 5 GHz, then 4 GHz; DIVEN high for 3 ns and 16 DIV periods, then low for 2 ns | div_edges and in_cycles of each run, div_ratio_ok, div_off_ua, div_on_ma and pre_ma (the divider's and the pre-amp's supply current), div_start_ns, div_rest_ok, vce_max_v, vbc_max_v |

Every bench but div feeds EN through 50 ohm with 100 ps edges, takes IREF from a 100 uA source on VCC with 1 Mohm and 1 pF across it, and loads each output with 50 ohm to VCC and 150 fF of pad. Power counts the supply current of the macro, its output loads and the IREF source.

The ripple bench's operating point, which sizes the source's DC, converged only through ngspice's transient fallback. The pin mean that it then prints (within 0.2 mV of the supply at every corner) shows that the correction held.

## Other printed figures

These figures of the same CI run have no row of their own. They are printed at every corner for the design review. The ladder, output, bias, ends and bufin benches have no row, so signoff does not run them; their figures are in `doc/crossings.md`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| NB and VC settled within 2% after EN, worst enable (ns) | 3.80 | 4.42 | 3.73 |
| START delay after EN (ns) | 6.89 | 7.47 | 6.58 |
| Largest forward VBC (V) | 0.161 | 0.174 | 0.164 |
| Driver tail ripple at 100 MHz, peak to peak | 0.74% | 0.99% | 0.64% |
| Pin mean (V) and ripple amplitude (mV) in the ripple bench | 2.500, 20.0 | 2.375, 20.0 | 2.625, 20.0 |
| Gate delay t_g, gate bench (ps) | 6.82 | 7.35 | 6.23 |
| Ladder delay T_D, gate bench (ps) | 120.1 | 124.8 | 115.2 |
| Inverter gain at the held point, gate bench | 0.011 | 0.008 | 0.015 |

The tail ripple is above the 0.5% peak-to-peak budget of the design. Most of it is capacitive, through the mirror's gate-to-drain capacitance and VC's 0.4 V of headroom, and bypass capacitors that would remove it slow the settling past any reasonable START delay. Period modulation still stays below a fifth of its limit, because the gate delay is only 6 to 7 ps of the 128 ps half period. The tails now move 8 to 10%/V with VCC (bias bench at the crossings), against 14 to 20%/V before the repair.
