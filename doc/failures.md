# Design failures

Each entry is a failure met in simulation while the macro was built, with its cause and the fix that went in. Its figures come from the cell and loop benches run one corner at a time with `signoff sim` on the schematic while the fix was made, unless the entry names the CI run. Cell benches are named by their deck under `benches/`.

## Loop core (jali_inv, jali_ladder, jali_coils)

| Failure | Cause | Fix |
|---|---|---|
| Singular matrix and equal differential and common-mode delay in the ladder | The coils' inner nodes p1 and n1 were the ports P1 and N1, because SPICE ignores case. | Inner nodes renamed pcoil and ncoil. The ladder bench now shows a delay ratio of 1.52 against sqrt(1.4/0.6) = 1.53. |
| Gate delay of 4 to 5 ps, not the 20 ps budgeted | A CML pair near peak fT with the line as its load is faster than the ECL gate that the budget assumed. | L and C scaled together at 100 ohm until T_D + t_g gave 4.0 GHz. |
| Hold cascode VCE of 1.44 to 1.49 V at hold entry | Its base on VC is referred to GND while its collector follows VCC. | Base from an rppd divider at 5/6 of VCC. |
| Hold cascode VCE of 2.5 V with EN low, and 0.21 mA drawn with EN low | The divider above ran always, and with the base on VC the off device saw the whole supply. | The divider's foot is switched on VC, so with EN low the base rests at VCC and both cascodes are off. Their VCE stays at or below 1.14 V over the whole loop run at every corner. |
| VCE spike of 1.46 V when the hold switch closed | NS was live before START rose, so the switch closed onto a sink node at 0 V. | jali_bias raises NS only while START is high. |
| Frequency sigma of 0.68% over 30 seeds at slow_cold, against 0.5% | The pair ran at 2.5 mA/Nx, just past peak-fT density. The kit draws a 10% area mismatch for each instance whatever its Nx, and a small draw sat on the fT cliff, so t_g moved by up to 1 ps. | Four Nx=1 devices a side at 1.25 mA/Nx. Sigma fell to 0.074% at tt, pushing from 45 to 7.5 MHz/V and period modulation from 0.16 to 0.019 ps. The larger pair slowed the loop to 3.90 GHz, so L and C were scaled by 0.972. |
| Gate bench's T_D + t_g 3.3% short of the loop's half period, and P6 overshooting VCC by 43 mV | The gate bench left the ladder's far end unloaded, and both end capacitors were sized for about 20 fF of device load. The ends bench measures 25 fF at the near end and 69 fF at the far end at tt, where the inverter's input pair sits at 1.25 mA a device. | The gate bench loads P6 and N6 with a second inverter driving its own ladder, and the buffer with the driver. The end capacitors are sized from the ends bench so each end totals the half section with 10 fF (near) and 18 fF (far) of wiring, and L and C were scaled by 1.027 to re-centre on 4.0 GHz. |
| Hold gain read as 2.3 in the gate bench | The hold check drove the input to the standard low level, where the off device conducted in reverse. | The hold check drives the closed loop's held levels. |
| Inverter pair VBC of 0.34 to 0.38 V every cycle | Its base is the far end P6 and its collector the near end P0, which are one DC net through the coils, so the on device's base sat a whole line swing above its collector. A shift in the loads moves both ends together, and a cascode cannot help a pair whose base sits at VCC. | Each base is taken 0.2 V under the line through 400 ohm carrying one tail unit, bypassed by 400 fF. The shift is DC-coupled, so the hold still reaches the pair. The pair's VBC is at most 0.16 V at slow_cold and fast_hot at 0 and 85 C, and the frequency at 0 C moved by under 0.5% (`signoff sim` of the loop bench on the schematic). |
| Hold cascode VBC of 0.39 V through the hold at fast_hot and 0 C | The hold current reaches 15 mA there and pulls P0 0.86 V under VCC, while the base divider was referred to VCC. A lower VCC-referred base would have put VCE near 1.5 V while the hold current ramps with P0 still at VCC. | The base is taken from the common mode of P0 and N0, 0.4 V under it. Its VBC stays under 0.03 V, and its VCE at most 1.36 V (`signoff sim` of the loop bench on the schematic). |
| Trim branches' off capacitance of 2.1 fF on a 3.9 fF MIM, and steps 1.85 to 2.4 times the next lower bit | A long hv pmos (0.3 x 5 um) pulled each bottom plate to VCC with the bit low; its channel, on and tied to the gate at AC ground, added some 3.8 fF to every plate whatever the bit's weight (AC runs of one branch at 4 GHz, tt, on the kit devices while the bank was sized, before commit 8c944b3). | The pull-up is gone. The off switch holds the plate at GND through its own leakage, and the line's swing reaches the plate at about 0.16 V, which forwards nothing. Off capacitance fell to 1.2 fF on the least bit, and each branch's MIM is sized for its share of the binary step from AC runs (`tools/trim_sizes.py`). |
| Trim range 1.5% high against the corners' spread | The first fixed capacitors were sized from a hand estimate of 151 fF a node at code 0; the loop on the extracted core of commit 541904e ran 4.324 GHz at tt at code 0 and 3.753 GHz at full code (standalone ngspice runs of the loop bench's deck at those codes), which left no margin at the fast end. | More fixed MIM an inner node, at about 0.19% of f a femtofarad from the same runs: 8 fF gave margins of 1.25% at slow_cold and code 0 and 2.29% at fast_hot and full code (the same runs on the extracted core of commit 1f38f1f), so 5.4 fF was kept to even them. |

## Bias and enable (jali_bias)

| Failure | Cause | Fix |
|---|---|---|
| Tails 12% low (0.442 mA a unit instead of 0.5 mA) | A plain unit diode on NB sits at VDS 1.25 V while the tail sources sit near 0.5 V, and the 0.5 um device's output conductance sets the ratio. | NB comes from a unit replica under its own cascode on VC, and VC = NB + I R, so the replica's drain sits where the tails' do. |
| NB and VC took over 5 ns to settle | 0.5 mA into about 1.3 pF of tail gates, and a 100 uA reference slewing the mirror gate, is slower than 5 ns. | Capacitors precharged while EN is low are shared onto the mirror gate, NB and VC during a 2 ns window after EN rises. |
| Tail ripple of 5.3% with the first kick capacitors | Their plates stayed on VCC and GND and coupled ripple into NB and the mirror gate. | The kick capacitors are switched onto their nodes only during the window and are cut off afterwards. |
| Overshoot after the kick, recovering over 2 to 3 ns | Too much charge on the mirror gate and VC. | Kicks sized slightly low, so the branch current closes the gap, and a half-size dummy switch cancels channel charge when the window closes. |
| Tail current drifting for about 50 ns after enable | The reference leg's gate charge stepped the filtered node. | Filter capacitor raised to 4 pF with 12 kohm (same pole), copy device halved. |
| Mirror gate kicked when the hold ended | NS was a second PMOS mirror output with a series switch. | NS comes from a switched resistor into its own unit diode. |
| After a 2 ns EN-low restart, NB and VC settled 0.4 to 1.0 ns after START had released | The kick and delay capacitors were reset through 2 um and 4 um switches, which left them part-charged after a short EN-low time, and settling was only measured after the first enable. | Every reset completes within 2 ns of EN falling (larger reset switches on a buffer of their own), the START delay is charged from a 40 uA mirror output so it follows the bias, and the enable bench measures settling after every EN rise against the value just before the next EN fall. The least release margin is 1.4 to 2.7 ns (enable bench, extracted core). |
| Tails moving 14%/V with VCC at tt and 20%/V at slow_cold, driver tail 12% low at slow_cold and 85 C with 329 mV of swing | One 80/1 um PMOS output fed VC and, through 1.2 kohm, NB. At 0.5 mA it ran near its saturation edge with about 0.45 V of headroom. | NB and VC have their own mirror outputs from a 0.4 mA mirror input, and VC is set by a unit diode and 1.2 kohm. The tails move 8 to 10%/V, and the swing at slow_cold and 85 C is 373 mV. The tail ripple at 100 MHz is still 0.6 to 1.3% peak to peak against the 0.5% budget. |
| Hold cascode VCE of 1.38 V at typical and 0 C after the VC kick was enlarged | A faster VC rise turned the hold cascode's base divider on before the hold current pulled P0 down. | The VC kick switch stays at 16 um. The largest VCE is 1.21 V over the crossings. |
| START took 1.5 ns to return after EN fell | The EN inverters were loaded by the kick drivers. | Separate, larger buffers. START now returns in 0.6 to 0.72 ns. |
| NS short of 0.5 mA | An 8 um PMOS switch dropped 0.25 V. | 40 um switch and 1.7 kohm. |
| Driver VCE of 1.558 V about 1.5 ns after EN with fast MOS and HBTs against the high resistor and MIM corners, at 0 C and 2.625 V | The kick capacitors are charged to VCC while EN is low, so their charge grows with VCC and the MIM corner, while NB settles lowest with fast MOS. NB peaked 31% over its settled value and VC 18%, every tail overshot, and the buffer's outputs, with the driver's emitters, fell while the off collector stayed at VCC. | Ckick_nb 12 um (was 24.5), Ckick_vc 26 um (was 40) and Ckick_gate 17 um (was 18.8), so that each kick lands at or under its settled value in that case, and the mirror and replica close the gap from below elsewhere. In runs of the loop deck cut to 10.5 ns on the extracted core, at ten corners and crossings, the driver's VCE at that crossing is 1.27 V, NB and VC peak at most 1.6% and 3.1% over their settled values, and the least time from their settling to START falling rose from 0.92 to 1.82 ns. The configuration `signoff/jali_crossing.toml` holds the loop's VCE at that crossing. |

## Buffer and driver (jali_buf, jali_driver)

| Failure | Cause | Fix |
|---|---|---|
| Tail currents read 0 mA in the output bench | ngspice treats GND as node 0 inside a subcircuit, so ammeters on a cell's GND pin carry nothing. | The bench reads the buffer tail at its supply pin and the driver tail from its load current. |
| Tails 11% low and swing 355 mV | The bench's NB diode sat at VDS = VGS while the tail sources sit at 0.5 V. | The bench reference is cascoded on VC, as jali_bias now is. |
| Driver on-device VBC of 0.315 V at fast_hot | rppd is 10% low at bcs, so a 50 ohm shift drops only 87 mV while the outside 50 ohm load still drops 0.4 V. | 63 ohm shift and 90 ohm buffer loads. Driver VBC is 0.290 V at fast_hot. |
| Driver VBC of 0.53 V for about 1 ns during enable at fast_hot and 0 C, and buffer pair VBC of 0.31 to 0.35 V | The bias kick overshoots the tails to 1.8 times their current, so the driver's on collector fell 0.74 V under VCC while its base sat 0.21 V under. A larger load shift alone pushes the buffer pair further forward, and an emitter follower ahead of the driver puts its off device near 1.9 V of VCE. | The buffer's bases are taken 0.25 V under the far end, as the inverter's are, and its load shift is 150 ohm, which grows with the kick. The driver's VBC is at most 0.24 V and its VCE at most 1.38 V at fast_hot and 0 C (`signoff sim` of the loop bench on the schematic). |
| Buffer VBC of 0.33 V at fast_hot in the loop, against 0.28 V on its own bench | The ladder's far end overshoots VCC by about 30 mV, which the buffer's on device adds to its VBC. | Buffer loads of 80 ohm. VBC is 0.31 V at the edge peaks and below 0.3 V settled. |
| HBT fT read at unity current gain came out 25% high | Base-collector feedthrough and the substrate network skew the crossing at these frequencies. | `tools/hbt_tables.py` extrapolates fT from abs(h21) at 10 GHz. |
| Base-collector junctions forward biased: VBC up to 0.56 V (driver pair, INN side, fast_hot 0 C), 0.39 V (inverter hold cascode), 0.37 V (inverter pair) and 0.36 V (buffer pair), against 0.3 V | Each pair's base sat at the collector level of the stage before it, so the full swing and the edges' overshoot appeared across base and collector. Figures from `signoff sim` of the loop bench at slow_cold and fast_hot, at 0 and 85 C, with the driver a schematic. | Level shifts ahead of the inverter and buffer pairs, a larger buffer load shift and a hold cascode base taken from the line's common mode, in the three rows above (first tried on the schematic with `signoff sim`, then drawn). On the whole core's extraction (`signoff sim` on commit 9d1fe1c) the largest VBC is 0.26 V at fast_hot and 0 C and 0.19 V at slow_cold. |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| Tail settling printed as 0 ns at fast_hot | The final value was averaged over a window that ended before START fell there, so it was empty and every comparison with nan was false. | The final value is the mean over the last 0.2 ns before START falls, and an empty window is an error. A test with a known time constant covers it. |
| The hold bench oscillated with START held high | jali_bias releases NS with its own START, so forcing the inverter's START alone left no hold current. | The hold bench supplies NS from its own unit diode as well. |
| Ends bench's operating point failed at fast_hot | With VC forced at 1.85 V from an ideal source, the operating point of the inverter, buffer and driver together did not converge at fast_hot, though each converged alone. | VC comes from a diode-connected unit fed 0.5 mA, as in the output bench, so it follows the corner. |
| Push bench wrote no files | ngspice read `push_$supply.dat` as the variable `supply.dat`. | Three explicit runs with fixed file names. |
| The first enable after power-up lost its held start at tt when EN rose 5 ns after a 10 ns supply ramp | The IREF filter (12 kohm, 4 pF) and the mirror start from zero, and START's delay is charged by that mirror. 30 ns after EN, START had not fallen and NB stood at 0.72 V of its 1.30 V, and with a 200 ns wait the swing 20 ns after EN was 351 mV against 394 mV after a 1000 ns wait (power-on runs on the extracted core). | The documents ask for EN low during 300 ns after VCC and IREF are up, the power-on bench holds the start-up and release margin with that wait at every corner, and `make poweron` tabulates shorter waits in `doc/poweron.md`. |
| Every VCE and VBC of the loop bench unreadable once the core was extracted whole ("vector xtop.xcore.xinv.emitter is not available") | Magic's flat extraction names the leaves' inner nets xinv_emitter and so on, and signoff maps a probe written as in the schematic only below an extracted cell placed at the top of the deck, not below jali_top. | The loop, push, ripple and enable benches place jali_core, the coils and the collector-run estimates themselves, as jali_top does, and probe v(xcore.xinv.emitter). The model's own loop run renames the probes as the extraction does. |

## Layout

| Failure | Cause | Fix |
|---|---|---|
| 202 Via2 spacing errors in the first jali_inv drawing | Each cut of an array was snapped to the grid on its own, so some pitches came out at 0.215 um. | `layout/kit.py` snaps the array's corner once and keeps every pitch exact. |
| Three jali_inv gates left unconnected, found by lvs | A 0.29 um pad holds exactly one cut, and float rounding made the cut count zero without an error. | The cut count allows for rounding, so a room of exactly one cut holds one. |
| The gate bench stopped with no vector v(xinv.tail1) on the extracted inverter | The ten tail stacks are alike, so the extraction named their middle nodes at random. | The tail nodes are labelled in the drawing, as the schematic names them. |
| Output wiring of 26.5 fF a side on jali_inv against the 6 fF estimate, and the loop 1.2% slow | The output tracks span the pair and the hold cascodes side by side, and carry 7.1 fF between OUTP and OUTN. | The near-end capacitor was cut to 35 fF and the far-end capacitor removed, from the ends and bufin benches on the extracted leaves. |
| Far-end device load and wiring above the 98 fF half section | The inverter and buffer inputs carry 85 fF at tt and the P6 and N6 returns 15 fF. | The far end has no capacitor. The ladder script draws a port slot in its place. |
| NB and VC overshooting after the kick on the extracted bias block | The schematic's 300 fF wire loads on NB and VC, which the kick sizes had been tuned against, are gone once drawn. | The joins to the inverter and buffer stay as estimates in jali_core (9 and 8 fF). The overshoot is left, because it costs only about 0.6 ns of release margin. It gives the driver a forward VBC of up to 0.56 V for about 1 ns during enable at fast_hot and 0 C. |
| P6 and N6 trees 31.5 um apart in length once the level shifts were drawn | The drawn shifts moved the inverter's INP to 12.4 um and INN to 31.9 um and spread the buffer's inputs, so the trunks from the ladder's far end to both leaves spanned different heights, and no trunk spacing in the 22 um channel could even them. | `layout/jali_core.py` extends the shorter trunk past its top by the difference, and stops if any P and N pair differs by more than 0.5 um. The extracted wiring is 18.6 fF on P6 and 19.5 fF on N6. |

## Loop model

The figures below come from the `model` bench run with `signoff sim` on the extracted leaves while the model was built.

| Failure | Cause | Fix |
|---|---|---|
| Gate delay of 0.45 ps under a sine drive against 6.3 ps in the loop, and a model frequency 4.8% high | A limiting gate switches when its input crosses zero. The ladder delays the far end's third harmonic by more than three times the fundamental's lag, which moves the crossing against the fundamental, so the gate's fundamental lag depends on the waveform's shape and not on its slope alone. | The gate is driven by the far-end waveform that the model predicts, to the ninth harmonic, and the passes repeat until the frequency moves less than 0.1%. The model then lies within 0.05% of the loop at tt. |
| The gate bench's T_D + t_g 1.13% short of the loop's half period at tt | The gate bench times single edges from a settled line with 25 ps ramps (t_g 4.33 ps, T_D 119.6 ps). In the loop the gate sees the far-end waveform (fundamental lag 6.34 ps) and the ladder runs periodically (phase delay 119.09 ps at 3.986 GHz). Input ramps of 50 ps moved t_g by only 0.1 ps. | None in the gate bench, which still lies short and is listed in `signoff/pending`. The model's terms account for the difference: 119.09 + 6.34 ps is within 0.05% of the loop's half period. |
| Far-end load of 28 fF from the first AC run, against 63 fF in the loop | The AC deck held EN at a PWL source that is 0 at the operating point, so every tail was off. | The far-end inputs' admittance is taken at the fundamental from the gate run itself, through 1 ohm in series with each input. |
| Operating point with the tails on failed at fast_hot | The operating point of both inverters with a buffer and driver and the bias on does not converge at 85 C with the fast HBTs, as the ends bench also found. A transient operating point (optran) left the harmonic sources flat. | The gate's inputs carry no buffer of their own. The buffer hangs on the far end of the gate's own ladder through 1 ohm, which gives its input current, and 10 Gohm on every node lets the operating point with EN high converge at every corner. Where it still fails, the runs start from EN low as the loop bench does and are judged from 8.7 ns, after START has fallen. The noise run leaves out the buffers and drivers. |
| Operating point at EN low failed at fast_hot with the gate's inputs on 1 ohm or 10 ohm, and with the drive's mean level applied at time zero | Not found. With the tails off the input pair carries no current, and the operating point converged or failed from one supply or source resistance to the next. | The drive fades in over the first nanosecond from VCC, as the far end rests at EN low, through 50 ohm (30 and 100 ohm where that fails). The drive is raised by its drop across that resistor, from the gate's input admittance in the last pass. The supply-end runs for pushing step 5 mV inside the range where their operating point still fails, and the slope is taken over the supplies actually run. |
