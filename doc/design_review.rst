Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a fault that they showed with a
failing case. The plan carries every fix, and no limit of the specification was
changed. The fifth column names the bench figure, row or test that covers the case,
and the last gives its result in the CI run of ``make test`` on 2026-12-23 (commit
3c3d02f, schematic with estimated wire loads). Finding 9 came from a second reading
of the plan. Cases marked pending are listed in ``signoff/pending`` until the part
they need is built.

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
     - NB and VC within 2% in 2.2, 3.7 and 2.1 ns at tt, slow_cold and fast_hot. VCE at most 1.14 V.
   * - 2
     - high
     - The buffer's base at VCC with its low output 0.3 V shift and 300 mV swing
       below it gave VBC of +0.54 to +0.66 V.
     - Buffer at 2 mA, 200 mV per side, 0.1 V shift. Driver input at VCC - 0.1 V,
       400 mV per side, Nx of 4 or more.
     - ``loop.vbc_max_v`` at every corner, and the level table in the README.
     - 0.33, 0.34 and 0.31 V at tt, slow_cold and fast_hot, 10 mV over the bound at fast_hot at the edge peaks only.
   * - 3
     - high
     - The model left out the far-end device capacitance, about 3 ps, which moves
       f by about 2.3%.
     - The model's ladder carries the end capacitances from the operating point,
       and t_g is measured with the real loads.
     - Row ``model_agreement`` (pending until the model is built).
     - Not built yet, listed in ``signoff/pending``.
   * - 4
     - medium-high
     - A hold current just over the tail leaves a loop gain of 1.1 to 1.2 at the
       held point, so the loop can ring or start in its third mode.
     - Hold sink of at least twice the tail from its own bias NS, with a matched
       off device on N0.
     - Row ``hold_still`` (``hold.hold_pp_mv`` with START held high), rows
       ``restart_polarity`` and ``restart_periods`` (EN low for 2, 10 and 50 ns).
     - Met at every corner. Held loop still within 0.71 mV, gain at the held point 0.014 to 0.017.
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
     - Period modulation 0.019 to 0.042 ps. Tail ripple 0.76 to 1.37%, over its 0.5% budget, which the small gate delay absorbs.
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
       With 25 fF of wiring per section and side, the slow corner's 3.67 GHz
       becomes 3.49 GHz on the drawn core while the schematic still passes.
     - A configuration of kind analog for jali_core, whose loop, push and ripple
       benches use the extracted netlist with the schematic driver and coils,
       holding the specification's rows.
     - Pending: the drawn core and its extracted re-simulation.
     - Not built yet, listed in ``signoff/pending``.
