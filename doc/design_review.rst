Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a fault that they showed with a
failing case. The plan carries every fix, and no limit of the specification was
changed. The fifth column names the bench figure, row or test that covers the case,
and the last gives its result in the CI run of ``make test`` on 2026-12-24 (commit
df82044, with jali_inv, jali_buf, jali_bias and jali_ladder extracted), and the
crossings or outside runs where named. Finding 9 came from a second reading of the
plan, findings 10 to 15 from the review of the first landing, and finding 16 from
the drawn bias block. Findings 17 to 24 came from the review of the drawn leaves,
and their results are from the CI run on c4974be, with the whole core drawn and
extracted, unless a row says otherwise. Findings 27 and 28 came from the review of the
calibration plan; the results of 20, 27 and 28 are from the CI run on 94f6418, with
the trim bank drawn. Rows R1 and R2 came from runs outside the project's benches, at a
crossing and at power-up, and their results, with that of 16, are from the CI run on
b429c5d.

.. list-table::
   :header-rows: 1
   :widths: 4 8 24 22 22 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - 1
     - high
     - One 100 uA diode drove 2 to 12 pF of tail gates, and EN switches in the
       tails moved charge at enable. Tails overshot or took 12 to 24 ns, which broke
       start-up, the hold, VCE during the edge and the state after a quick EN
       toggle.
     - No switch in any tail. EN pulls NB and VC to GND. A switched 0.5 mA branch
       drives NB. Tails are cascoded on VC.
     - ``enable.tail_settle_ns`` (printed at every corner), ``loop.vce_max_v``
       (row ``vce``, from EN low to the end of the run), bias bench
       ``nb_settle_ns`` and ``vc_settle_ns``.
     - NB and VC within 2% in 4.77, 4.54 and 4.94 ns at tt, slow_cold and fast_hot
       after the worst enable. VCE at most 1.14 V.
   * - 2
     - high
     - The buffer's base at VCC with its low output 0.3 V shift and 300 mV swing
       below it gave VBC of +0.54 to +0.66 V.
     - Buffer at 2 mA, 200 mV per side, 0.1 V shift. Driver input at VCC - 0.1 V,
       400 mV per side, Nx of 4 or more.
     - ``loop.vbc_max_v`` at every corner, and the level table in the README.
     - 0.42, 0.37 and 0.46 V at tt, slow_cold and fast_hot. The settled levels reach
       0.35 V, and the rest is the driver during enable (finding 16).
   * - 3
     - high
     - The model left out the far-end device capacitance, about 3 ps, which moves
       f by about 2.3%.
     - The model's ladder carries the end capacitances from the operating point,
       and t_g is measured with the real loads.
     - Row ``model_agreement`` (``model.freq_err_pct``), whose ladder carries the
       far-end inputs' admittance from the gate run at the corner.
     - 0.32%, 0.21% and 0.60% at tt, slow_cold and fast_hot, with 60 to 66 fF of
       far-end inputs.
   * - 4
     - medium-high
     - A hold current just over the tail leaves a loop gain of 1.1 to 1.2 at the
       held point, so the loop can ring or start in its third mode.
     - Hold sink of at least twice the tail from its own bias NS, with a matched
       off device on N0.
     - Row ``hold_still`` (``hold.hold_pp_mv`` with START held high), rows
       ``restart_polarity`` and ``restart_periods`` (EN low for 2, 10 and 50 ns).
     - Met at every corner. Held output 1.8 to 2.1 mV peak to peak, gain at the
       held point 0.012 to 0.016 (gate bench).
   * - 5
     - medium
     - The worst VCE is at slow_cold, where the driver's off device reached 1.31 to
       1.41 V with a 0.3 V input shift.
     - Driver input shift of 0.1 V, design bound 1.3 V at slow_cold.
     - Row ``vce`` (``loop.vce_max_v``) at slow_cold.
     - 1.14 V at slow_cold, the worst corner.
   * - 6
     - medium
     - Ripple reached NB through the IREF source's 1 pF and through tail
       capacitance, moving the tails by 0.8 to 2.8%, which alone breaks 0.3 ps.
     - RC filter at or below 5 MHz after the IREF diode, cascoded tails, a 0.5%
       peak-to-peak tail ripple budget.
     - Row ``period_modulation`` (``ripple.pm_pp_ps``), with
       ``ripple.tail_ripple_pp_pct`` printed beside it.
     - Period modulation 0.025 to 0.051 ps. Tail ripple 0.60 to 0.94%, over its 0.5%
       budget, which the small gate delay absorbs.
   * - 7
     - medium
     - The inversion was written twice, in the gate and in a crossed loop, which
       makes a latch.
     - The inversion is inside jali_inv, once, and the loop is wired straight.
     - Row ``inverter_sign`` (``gate.inverts``), and the planted fault
       ``inverter_double_inversion``.
     - Met at every corner, and the planted fault is caught.
   * - 8
     - low
     - A 1 ohm source carrying 16 to 24 mA drops the pin below 2.375 V, and the
       ripple was set at the source.
     - The source's DC is raised by its own drop, and the ripple is 20 mV amplitude
       at the pin.
     - ``ripple.pin_mean_v`` and ``ripple.pin_ripple_mv``, printed at every corner.
     - Pin mean within 0.2 mV of the supply, ripple 20.0 mV, at every corner.
   * - 9
     - high
     - No bench used the extracted core, so rows could pass on the schematic alone.
     - Every locked row of the macro runs on the extracted jali_inv, jali_buf,
       jali_bias and jali_ladder, and a configuration of kind analog holds the
       drawn core to drc, lvs and its function row.
     - ``signoff/jali_loop.toml`` with each leaf's ``layout``, and
       ``signoff/jali_core.toml``.
     - Every row met on the extracted core but the model's. jali_core passes drc,
       lvs, its function row at every corner and its layout fault.
   * - 10
     - medium-high
     - The gate bench left the ladder's far end unloaded, 3.3% from the loop, and
       both end capacitors were sized for about 20 fF of device load where the far
       end carries about 60 fF.
     - The gate bench loads the far end with a second inverter on its own ladder
       and the buffer with the driver. The ends and bufin benches measure each
       end, the near-end MIM is 35 fF and the far end has none, and L and C were
       re-centred on 4.0 GHz.
     - Gate bench ``half_period_ps`` against ``loop.freq_ghz``, and
       ``doc/crossings.md``. Row ``model_agreement``, whose gate runs load the far
       end the same way.
     - 3.988 GHz at tt. The gate bench lies 1.13%, 0.66% and 0.78% short of the
       loop at tt, slow_cold and fast_hot, over the 1% target at tt, so it stays in
       ``signoff/pending`` with its attempts. The model, which drives the gate with
       the far-end waveform, lies within 0.6% and accounts for the difference.
   * - 11
     - medium
     - After a 2 ns EN-low, NB and VC settled after START had released.
     - Every reset completes within 2 ns of EN falling, and START is timed from a
       mirror output. Settling is measured after every EN rise.
     - Row ``release_margin`` (``enable.release_margin_ns``).
     - 1.86, 2.67 and 1.39 ns at tt, slow_cold and fast_hot.
   * - 12
     - medium
     - The tails followed VCC at 14 to 20%/V, and the swing fell to 329 mV at
       slow_cold and 85 C.
     - NB and VC have their own mirror outputs from a 0.4 mA mirror input.
     - Rows ``swing_temperature_ends`` and ``vce_temperature_ends``; bias bench
       ``tail_pct_per_v`` at the crossings.
     - 373 mV at slow_cold and 85 C, VCE at most 1.16 V. Tails move 8 to 10%/V.
       Tail ripple stays 0.6 to 0.9% against its 0.5% budget, and period
       modulation is at most 0.051 ps.
   * - 13
     - low
     - The worst VCE is the hold cascode's, which the documents placed elsewhere.
     - The documents take the worst from the CI run and the crossings.
     - ``doc/crossings.md``, the README's level table.
     - 1.16 V at the sign-off corners, 1.21 V at slow and cold on 2.625 V.
   * - 14
     - low
     - Push and ripple took every zero crossing with no check of the mode.
     - Each refuses a run whose cycles in its window are not all at the fundamental
       with full swing.
     - pytest cases on 12 GHz and half-swing waveforms, in both orders.
     - Passed.
   * - 15
     - low
     - The swing follows IREF, and no IREF range is given to the user.
     - Sweep IREF at each corner.
     - ``make iref``, every row at 80, 85, 90, 115 and 130 uA at every corner
       (``doc/iref_range.md``, outside CI).
     - Every row holds from 85 to 100 uA. 80 uA misses swing at slow_cold and
       85 C (289 mV). Above 100 uA the ripple bench did not converge at 115 uA and
       did not finish at 130 uA, so the upper end is not established.
   * - 16
     - low
     - On the drawn bias block, NB and VC overshoot after the kick, because the
       wire loads that the kick was tuned against are gone. The driver then sees a
       forward VBC of up to 0.56 V for about 1 ns during enable at fast_hot and 0 C.
     - Kicks sized to land at or under their settled values (R1).
     - ``loop.vbc_max_v``, printed at every corner.
     - 0.161, 0.174 and 0.164 V at tt, slow_cold and fast_hot.
   * - 17
     - high
     - The core is leaves placed side by side. The joins between them are ideal
       capacitors, the driver was not drawn, and jali_core has no port labels, so no
       drawn core exists as one cell.
     - The driver is drawn, and ``layout/jali_core.py`` places the five leaves and
       draws every join as a named route, P beside N at equal length, with VCC and
       GND bands and every port labelled in the top cell. The ideal capacitors are
       gone, both configurations list jali_core with its layout, and its LEF is
       written from the GDS. The benches and the model that drive single leaves
       take the same wiring from ``cells/jali_joins.spice``, written from the
       extraction.
     - ``signoff run signoff/jali_core.toml``: drc, lvs, pex and lef of jali_core as
       one cell; every locked row on its extraction.
     - Met in the CI run on c4974be: jali_core passed drc, lvs, pex and lef as one
       cell with five drawn leaves, and every row of both configurations ran on its
       extraction.
   * - 18
     - medium-high
     - The inverter and buffer pairs reach a forward VBC of 0.34 to 0.37 V every
       cycle at every corner, and the driver's INN side 0.42 V at tt and 0.56 V at
       fast_hot and 0 C during enable. Soft saturation each cycle stores base
       charge in the gate whose delay sets the frequency.
     - Each pair's bases sit 0.2 V (inverter) and 0.25 V (buffer) under the line,
       through a resistor carrying one tail unit and bypassed by a MIM. The buffer's
       load shift is 150 ohm, and the hold cascode's base follows the line's common
       mode. Tried on the schematic, then drawn.
     - The project's own row ``vbc_temperature_ends`` on ``loop.vbc_max_v`` at 0 and
       85 C at every corner, in ``signoff/jali_loop.toml``.
     - Met in the CI run on c4974be: at most 0.256 V (fast_hot, 0 C), 0.189 V at
       slow_cold and 0.177 V at tt, on the whole core's extraction. The largest VCE
       rose to 1.40 V (fast_hot, 0 C).
   * - 19
     - medium
     - Before release the hold draws 28 to 35 mA for about 5 ns, twice the
       running current, and the output reaches 90% of its swing 6.5 to 7.3 ns
       after EN, so each start costs more than a short burst.
     - None here. A shorter, cheaper start (bias kept ready while EN is low, a
       hold near the tail current, START after the tails settle) belongs to the
       start-up and standby work.
     - ``loop.t90_ns`` and ``loop.energy_pj``, printed at every corner.
     - Open, kept for the start-up work. In the CI run on c4974be, 90% of the swing comes 6.52 to 7.39 ns after EN, and the start draws 413 to 499 pJ.
   * - 20
     - medium
     - CI took 30 min 42 s alone on a clean clone with 8 cores, over its aim,
       before the core was extracted whole.
     - The loop run stops at 40.5 ns, the transient decks use KLU, the enable
       bench takes 5 ps steps, the ripple run is 50 ns and the model's gate runs
       take four periods. Each change was checked at tt and slow_cold against the
       figures before it.
     - The CI time of the final run, in the README.
     - Not met. CI on 6c3be31 took 21 min 59 s and CI on c4974be, with the same
       circuits, 29 min 16 s. With the trim bank, the divider's bench and the
       faults that guard them, CI on 94f6418 took 42 min 57 s, although the ripple
       bench now sizes its source from a short transient and runs on KLU and the
       push and enable benches are 20 and 33% cheaper (README).
   * - 21
     - low
     - The README's schematic column was the first landing's run, and the power
       row, which the specification sets on the schematic, had no run of the final
       schematic.
     - ``make schematic`` runs the locked rows' benches with ``--schematic`` at
       tt, slow_cold and fast_hot and writes their table.
     - The README's schematic column.
     - Met. ``make schematic`` on the circuits of c4974be, run once outside CI, gives
       the README's schematic column: every locked row met at the three corners on
       the schematic, power 47.3 mW at tt. The mismatch row is left out.
   * - 22
     - medium
     - NB is a voltage bias whose replica sits in jali_bias while the tails sit in
       three other leaves, so a ground drop between them lands in their VGS.
     - Each tail row's ground rail reaches a TopMetal2 band through via stacks
       along its free length, the driver row through TopMetal1 plates with wide
       TopVia2 arrays. ``layout/jali_core.py`` adds up each path's cuts and sheets
       and stops if a drop reaches 1 mV.
     - ``make layout``, the drop printed for each tail row at running current.
     - Met by hand estimate: 0.24 mV (jali_inv, 6.2 mA), 0.57 mV (jali_driver,
       8 mA), 0.29 mV (jali_buf, 3 mA), leaving out each leaf's own rail. The
       extraction carries no wire resistance, so no simulation checks it.
   * - 23
     - medium
     - The coil ports sit about 13 um apart on the ladder's edges, far closer than
       a 1.41 nH pair, and neither the routes' capacitance nor their inductance is
       modelled.
     - The ladder is drawn at the coil pitch: nodes 0 to 2 on the core's bottom
       edge, 3 on its right edge and 4 to 6 on its top edge, N beside P 13.27 um
       apart. ``cells/jali_coils.spice`` states the footprint (interwound pairs 160
       um across at a 170 um pitch) and each lead's inductance, coupling and
       capacitance with its length, scaled by ``coil_route``.
     - Loop and model benches at slow_cold and fast_hot with route estimates at
       half and twice their value (``make routes``).
     - Met. From half to twice the estimates the loop moves from 3.703 to 3.657 GHz
       at slow_cold and from 4.077 to 4.022 GHz at fast_hot, and the model follows
       within 0.4% (``make routes`` on ac4c7de, before the trim bank).
   * - 24
     - medium
     - The IREF range is 85 to 100 uA with 100 uA nominal, its top.
     - None here. Centring the range belongs to the start-up and standby work.
     - ``make iref`` at 80, 90, 110 and 120 uA at every corner.
     - Open, kept for the start-up work. ``doc/iref_range.md`` holds the last
       sweep, run before the level shifts were drawn.
   * - 27
     - medium-high
     - A divider latch clocked straight from BUFP and BUFN has its clock pair's
       base-collector junction forward by 0.67 to 0.82 V, and turning it off moved
       f by up to 0.1%.
     - A pre-amp of the divider's own on BUFP and BUFN, its outputs taken about 0.6
       V down to the first clock pair, biased from NB and VC and never switched;
       DIVEN switches only the latches, the converter and the CMOS flop.
     - The div bench at every corner at 5 and 4 GHz, with VCE and VBC rows at 0 and
       85 C; the loop bench with DIVEN high and low.
     - Partly met in the CI run on 94f6418, on jali_div's schematic alone: it
       divides by 16 at every corner, draws 1.25 to 1.35 mA with DIVEN high and
       under 0.001 uA with it low beyond its 0.63 mA pre-amp, and its largest VBC
       is 0.25 V. jali_div is not drawn or wired into the core, so the loop runs
       with DIVEN (rows ``divider``, ``divider_pull``) are not built.
   * - 28
     - medium
     - Six trim bits against a 0.25% step: the range needs f(code 0)/f(full code)
       of 1.14, which puts the code-0 step at 0.24%.
     - Seven bits, binary, on the ladder's inner nodes, P and N alike, each branch
       a MIM and an hv nmos switch to GND sized from AC runs of the kit devices.
     - Rows ``trim_low``, ``trim_high``, ``trim_step``, ``trim_monotonic`` and the
       model's agreement at code 0 and full code, at every corner.
     - Partly met in the CI run on 94f6418: the range is 1.147 to 1.148 and both
       ends keep their 1% margin at every corner (1.92% at slow_cold, code 0; 1.83%
       at fast_hot, full code). The largest step is 0.163 to 0.170% against 0.15%,
       and the model rises at the carries into bits 3 and 4 at tt and fast_hot; both
       rows are open after one attempt.
   * - R1
     - low
     - Fast MOS and HBTs, high resistor and MIM corners, 0 C, 2.625 V: the bias
       kicks overshoot, and the driver reaches 1.558 V VCE during enable.
     - Kicks sized to land at or under their settled values there.
     - Row ``vce_crossing``.
     - Met, 1.344 V.
   * - R2
     - medium
     - EN raised 5 ns after power-up loses the held start; documents overstated the
       IREF range and three figures.
     - 300 ns EN-low wait stated; documents corrected.
     - Rows ``poweron_startup``, ``poweron_release``.
     - Met, 7.90 ns worst, 2.84 ns margin.
