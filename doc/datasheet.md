# jali-loop datasheet

jali-loop is a 4 GHz oscillator hard macro for IHP SG13G2, built to time the pulse generator of an impulse-radio UWB transmitter. It runs only while EN is high. The loop is a six-section differential constant-k LC ladder closed by one inverting npn13G2 CML gate, so it oscillates at f = 1/(2(T_D + t_g)). The ladder delay T_D is set by the coils and the MIM capacitors, and the gate adds only 8 to 9 ps of fundamental lag to each half period of about 128 ps (loop model, CI run on commit c4974be), so the frequency moves little with the supply. The frequency is not trimmed.

When you raise EN, a hold sink first pulls the loop into one defined state. When START falls a few nanoseconds later, the held edge is released and circulates at the fundamental, and the output has full swing from the first released cycle. Every start therefore begins with the same edge, after any EN-low time of 2 ns or more. After VCC and IREF reach their levels, keep EN low for at least 300 ns. An EN raised sooner, or tied high, loses the held start and misses the 20 ns start-up.

## Block diagram

```
   EN  IREF
    |   |
 +--v---v-----+
 | jali_bias  |--> NB, VC to every tail, NS and START to the hold on P0
 +------------+

     +--> jali_inv --P0/N0--> jali_ladder (6 x C) --P6/N6--+--> jali_buf --BUFP/BUFN--> jali_driver --> OUTP, OUTN
     |    (inverts)           jali_coils (6 x L, k = 0.4)  |                             (open collector)
     +-----------------------------------------------------+
```

The drawn core, jali_core, contains jali_bias, jali_inv, the ladder capacitors (jali_ladder), jali_buf and jali_driver, wired as one cell. The coils (jali_coils) lie outside the core. The macro (jali_top) is the core with its coils.

## Pins

The macro (jali_top) has six pins.

| Pin | Direction | Function |
|---|---|---|
| VCC | supply | 2.375 to 2.625 V |
| GND | ground | substrate, tails and the ladder return |
| EN | input | CMOS level between GND and VCC. High runs the loop. Low turns every tail off, and the macro then draws only IREF |
| IREF | input | 100 uA into the pin, sunk by the macro from a source on VCC, present whether EN is high or low |
| OUTP, OUTN | output | open collectors, each into 50 ohm to VCC outside the macro. OUTP rises with P6 |
| TRIM0 to TRIM6 | input | trim code, binary, TRIM6 the most significant, CMOS level referred to GND and VCC; code 0 runs fastest. Tie or drive every bit; the benches hold mid-scale, 64 |

The drawn core (jali_core, 862.5 x 141.7 um) has the ports below, which you connect to the supply, the coils and the pads. Positions are label origins in the core's own coordinates, with the origin at the lower-left corner. `make lef` writes its abstract, `build/lef/jali_core.lef`, with each port as a pin on its own metal.

| Port | Function | Layer | Position (um) |
|---|---|---|---|
| VCC | supply band along the top edge, 8 um wide | TopMetal1 | (249.7, 137.7) |
| GND | ground band along the bottom edge, 11 um wide, with two straps up to the driver row | TopMetal2 | (249.7, 4.0) |
| EN | enable input | Metal3 | left edge, (0.3, 78.2) |
| IREF | reference current input | Metal3 | left edge, (0.3, 36.7) |
| OUTP, OUTN | driver collectors, 4 um wide | Metal4 | top edge, (180.5, 141.2) and (190.5, 141.2) |
| TRIM0 to TRIM6 | trim code inputs | Metal3 | top edge, y = 141.2: x = 329.5 to 333.1, 0.6 um apart, TRIM0 leftmost |
| P0, N0 to P2, N2 | ladder nodes 0 (near end) to 2 | TopMetal2 | bottom edge, y = 1.0: N at x = 350.8, 520.8, 690.8 and P 13.3 um right of each |
| P3, N3 | ladder node 3 | TopMetal2 | right edge, x = 861.5: N at y = 64.2, P at y = 77.5 |
| P4, N4 to P6, N6 | ladder nodes 4 to 6 (far end) | TopMetal2 | top edge, y = 140.7: N at x = 690.8, 520.8, 350.8 and P 13.3 um right of each |

Connect the ground at the GND band under the inverter and driver column (x = 194 to 306 um), where the tail rows return. The coil ports lie at the 170 um pitch of the coil footprint below (Coils).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VCC | 2.375 | 2.5 | 2.625 | V |
| Temperature | 0 | 27 | 85 | C |
| IREF, current into the pin | 85 (the swing row fails at slow_cold and 85 C) | 100 | 100 | uA |
| EN low level | | 0 | | V |
| EN high level | | VCC | | V |
| EN low time for a full restart | 2 | | | ns |
| EN low after VCC and IREF reach their levels, first enable | 300 | | | ns |
| Output load, each side to VCC | | 50 | | ohm |

IREF figures are the current into the pin. Every bench feeds the pin from a 100 uA source with 1 Mohm and 1 pF across it, so the pin carries (VCC - 1.1 V)/1 Mohm more, 1.3 to 1.5 uA, and every row holds there at every corner. At 85 uA the swing row fails at slow_cold and 85 C. The IREF sweep (`make iref`, `doc/iref_range.md`, run before the core was wired and the level shifts drawn, and not run since) gave a swing of 289 mV at 80 uA at slow_cold and 85 C. At 115 uA the ripple bench's operating point did not converge at tt, and at 130 uA it had not finished after 30 minutes at slow_cold, so the range above 100 uA is not established.

EN drives a CMOS inverter on sg13_hv devices inside jali_bias. Every bench drives it between GND and VCC with 100 ps edges through 50 ohm, and only those levels are verified. The enable bench lowers EN for 2, 10 and 50 ns between runs. After each of them the loop restarts with the same first edge, and its first three periods lie within 3.5 to 4.5 GHz at every corner, so 2 ns is the shortest EN-low time known to give a full restart. The first enable after power-up needs the longer wait in the table, because the IREF filter and the mirror start from zero and START's delay is charged by that mirror. The power-on bench ramps VCC, the IREF source and the trim code from zero in 10 ns and raises EN 300 ns later. `make poweron` runs it with other waits at every corner and temperature end (`doc/poweron.md`).

## Electrical characteristics

The figures come from the CI run of `signoff run signoff/jali_loop.toml` on commit b429c5d, with the trim code at 64, unless a row names another run. Min, typ and max are the extremes over the three sign-off corners (tt at 2.5 V and 27 C, slow_cold at 2.375 V and 0 C, fast_hot at 2.625 V and 85 C) and, where the conditions say so, over each corner at 0 and 85 C as well. They are simulated figures, not production limits.

Every figure is simulated on Magic's extraction of the whole drawn core, jali_core, with the wiring between its five leaves, and on the lumped coil model. The output swing is measured directly at the driver's collectors. No figure here comes from the schematic of the whole macro.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency, code 64 | every corner, 0 to 85 C | 3.802 | 3.957 | 4.159 | GHz | CI b429c5d |
| Frequency spread, sigma over mean | tt, 30 fixed-seed mismatch samples | | 0.20 | | % | CI b429c5d |
| Frequency spread, sigma over mean | slow_cold and fast_hot, 30 samples each, before the core was wired | 0.17 | | 0.23 | % | `make mismatch` on 1fe4416 |
| Supply pushing, steeper segment | 2.375 to 2.625 V, every corner | 23.3 | 24.0 | 28.9 | MHz/V | CI b429c5d |
| Period modulation, peak to peak | 20 mV at 100 MHz on the VCC pin, TRIM inputs from a ripple-free supply, every corner | 0.015 | 0.015 | 0.030 | ps | CI b429c5d |
| Peak differential output swing | every corner, 0 to 85 C | 369 | 393 | 406 | mV | CI b429c5d |
| Time to 90% of swing after EN | every corner | 6.74 | 7.04 | 7.61 | ns | CI b429c5d |
| Time to 90% of swing, first enable after power-up | EN 300 ns after VCC and IREF, every corner | 6.77 | 7.15 | 7.90 | ns | CI b429c5d |
| Power, enabled | tt, with the output loads and the IREF source | | 47.3 | | mW | CI b429c5d |
| Largest HBT collector-emitter voltage | every corner, 0 to 85 C, from EN low to the end of the run | | 1.33 | 1.37 | V | CI b429c5d |
| Largest HBT collector-emitter voltage | fast MOS and HBTs, high resistor and MIM corners, 0 C, 2.625 V | | | 1.34 | V | CI b429c5d, `signoff/jali_crossing.toml` |
| Largest HBT base-collector voltage | every corner, 0 to 85 C, from EN low to the end of the run | | 0.161 | 0.182 | V | CI b429c5d |
| Start-up energy, EN to 90% of swing | every corner | 385 | 422 | 457 | pJ | CI b429c5d |
| Model frequency error against the loop | every corner | 0.30 | 0.42 | 0.45 | % | model, CI b429c5d |
| Phase noise at 1 MHz offset, estimate | every corner | -94.5 | -93.5 | -91.5 | dBc/Hz | model, CI b429c5d |
| Trim range, code 0 and full code | every corner, transistor loop | 3.570 | | 4.475 | GHz | CI b429c5d |
| Largest trim step, model | every corner | 0.163 | | 0.170 | % | model, CI b429c5d, over the plan's 0.15 |

The power and the start-up energy count the whole current of the bench's supply source, which also feeds the two 50 ohm loads and the IREF source. About half of the running current flows through the loads, because the driver's 8 mA tail is drawn through them.

## Start-up

With EN low, the macro draws only IREF. When EN rises, jali_bias settles NB and VC within 2% in 3.7 to 4.4 ns, and START falls 6.6 to 7.5 ns after EN, at least 2.86 ns after NB and VC have settled (enable bench, CI run on commit b429c5d). Each kick capacitor that brings NB, VC and the mirror gate up lands at or under its settled value, so the tails approach their current from below. Until then the hold sink keeps the loop still and draws its current on top of the tails. The supply current is then about 30 mA against 16.9 mA once the loop runs, with a peak of 38.6 mA 2 ns after EN (loop bench at tt and 27 C, commit dfba58e). Most of the start-up energy is therefore spent in the hold.

The table gives the time to 90% of the final swing and the energy drawn from the supply between EN crossing half of VCC and that instant. It comes from `make plots` on commit dfba58e, each corner at its own supply, before the core was wired and the level shifts drawn, which added about 5 mW and up to 0.1 ns.

| Corner | Supply (V) | t90 at 0 / 27 / 85 C (ns) | Energy at 0 / 27 / 85 C (pJ) |
|---|---|---|---|
| tt | 2.5 | 6.60 / 6.76 / 7.09 | 452 / 451 / 447 |
| slow_cold | 2.375 | 7.33 / 7.50 / 8.09 | 408 / 409 / 414 |
| fast_hot | 2.625 | 6.01 / 6.16 / 6.47 | 503 / 501 / 495 |

A burst of length T therefore costs the start-up energy plus the enabled power times T, counted from the 90% instant. At tt a 100 ns burst costs about 0.45 nJ + 4.2 nJ.

![Start-up from EN](startup.png)

The start-up curve is the loop bench at tt and 27 C (`make plots`, commit dfba58e). The output rests at the held level until START falls, and the first released cycle already has full swing.

## Phase noise

The phase noise is an estimate from the loop model, since ngspice has no periodic noise analysis. A `.noise` run holds the gate at its switching point with its real loads, and the far end's integrated noise over the slope of the far-end waveform gives the timing error of one edge, which diffuses over the periods. The estimate is -95.0 dBc/Hz at 1 MHz offset at tt, -96.0 at slow_cold and -93.0 at fast_hot (CI run on commit c4974be), against the specification's stretch figure of -95 dBc/Hz, which it misses at tt by 0.01 dB and at fast_hot by 2 dB. It leaves out flicker noise and its upconversion, the noise's change over the period, supply and IREF noise, and the buffer and driver, so the true phase noise can be higher. `doc/model.md` gives the method.

## Curves

Every curve is drawn by `tools/plots.py` (`make plots`) on the extracted leaves, and its title names the bench, the corners and the commit of the run. The curves were not drawn again after the core was wired and the level shifts drawn.

![Frequency against temperature](frequency_temperature.png)

The loop bench at 0, 27 and 85 C for each corner. The frequency rises by about 1% from 0 to 85 C (CI run on commit b429c5d: 3.947 to 3.985 GHz at tt, 3.802 to 3.839 GHz at slow_cold, 4.118 to 4.159 GHz at fast_hot) and stays inside the specification's 3.5 to 4.5 GHz.

![Frequency against supply](frequency_supply.png)

The push bench runs the loop at 2.375, 2.5 and 2.625 V for each corner, at the corner's own temperature. Each curve is drawn as its change from the frequency at 2.5 V, and the dashed lines are the specification's pushing limit of 80 MHz/V through that point. The frequency falls slightly as VCC rises, and fast_hot is the steepest corner at 22.4 MHz/V.

![Period sequence under supply ripple](ripple_periods.png)

The ripple bench puts 20 mV at 100 MHz on the VCC pin, fed through 1 ohm and 1 nH, at tt. Each point is one period of the differential output from 20 ns on, and the line is the least-squares fit at 100 MHz, 0.026 ps peak to peak.

![jali_core layout](jali_core.png)

The core's picture was drawn by `tools/layout_png.py` from the GDS that `make layout` builds on commit b429c5d, the layout of the CI run.

## Integration

### Coils

The project draws no coils. Every bench uses the lumped model in `cells/jali_coils.spice`, and your coils must match it: 1.41 nH a side in each section, coupling k = 0.4 between the P and N coil of the same section, and Q = 10 at 4 GHz (4.96 ohm in series). The N coil of each pair runs from its far node back to its near node, so differential current adds flux and each side sees (1 + k)L = 1.97 nH. The loop runs on this differential inductance, so the frequency follows both L and k.

The coil footprint that the model assumes is an interwound pair 160 um across on TopMetal2, 3 turns a winding, 6 um wide at 2 um spacing. Place the pairs at a 170 um pitch, 10 um off the core's edge: pairs 1 to 3 under the bottom edge, from node 0 to node 3, and pairs 4 to 6 over the top edge, from node 3 back to node 6. Each pair brings its four terminals to its edge facing the core, over the ports of its two nodes, and the two pairs at the right-hand corners reach node 3 on the core's right edge. `cells/jali_coils.spice` carries each lead as an estimate: 12 um for every node but node 3, 85 um for the leads to node 3. The frequency falls by 1.3% at slow_cold and fast_hot from half to twice every lead estimate (`make routes`, in the README). Wiring capacitance on the ladder nodes adds to the 192 fF section capacitors and lowers the frequency.

### Output loads

The driver lies inside the core, and its collectors leave the core's top edge on Metal4 as OUTP and OUTN. The benches assume about 100 um from there to the pads (15 fF a side, in `cells/jali_top.spice`). Load each output with 50 ohm to VCC, and keep the pad near the 150 fF that every bench uses. The loads take the driver's tail current. Return both loads to the macro's own VCC node, on the die side of any bond wire or package path. A load returned to a supply that stays up while the macro's VCC droops at enable adds that droop to the off driver device's collector-emitter voltage.

### Joins inside the core

Every join between the leaves is drawn in `layout/jali_core.py` as a short list of named routes, and every row simulates Magic's extraction of the whole core. The benches and the model that drive single leaves take the same wiring as lumped loads in `cells/jali_joins.spice`, which `make joins` writes from the extraction of the drawn core less that of its leaves. The values below are from that file as `make joins` wrote it from the layout of the CI run on b429c5d, and are extracted wiring capacitance.

| Net | From | To | Wiring |
|---|---|---|---|
| P0, N0 | jali_inv outputs | ladder near end | 5.35 and 5.39 fF |
| P6, N6 | ladder far end | jali_inv and jali_buf inputs | 18.73 and 19.45 fF |
| NB, VC | jali_bias | jali_inv, jali_buf, jali_driver | 18.00 and 16.05 fF |
| NS, START | jali_bias | jali_inv hold | 8.04 and 5.11 fF |
| BUFP, BUFN | jali_buf outputs | jali_driver inputs | 7.80 and 7.56 fF |
| OUTP, OUTN | jali_driver collectors | core's top edge | 12.23 and 7.45 fF |

### Supply and decoupling

The supply current steps from 0.1 mA to about 30 mA when EN rises and falls to about 17 mA once the loop runs (loop bench at tt). Place decoupling next to the core so that this step does not pull VCC below 2.375 V. The VCE figures hold with the loads on that same node. Period modulation is verified only up to 20 mV of ripple at 100 MHz on the VCC pin, so keep the pin's ripple near that frequency within this amplitude.

### Reference current

The reference device holds IREF near 1.1 V, so the source must deliver 100 uA with the rest of VCC across it. The benches use a 100 uA source on VCC with 1 Mohm and 1 pF across it. Capacitance across the source couples VCC ripple into the tails, so keep it near that value.

### Logic

The macro contains no clocked logic. Its only gates are the static CMOS stages in jali_bias that buffer EN and time START, so no logic bench, logic flow or logic fault applies to it.
