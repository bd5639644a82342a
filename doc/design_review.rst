..
   ----------------------------------------------------------------------------
   design_review.rst    Failing cases found in the quantizer plan
   ----------------------------------------------------------------------------

==============================
Design review of the quantizer
==============================

1. Review of the plan
=====================

The quantizer plan was read by three reviewers before any design work, each hunting one kind of failure (ordinary operation, limits and mode changes, budgets), with hand calculations from the kits' model cards and no simulation. A second reading of the plan and the specification raised the output-load case (row 12). Rows 13 to 15 are changes that the SKY130 first sizing made to the plan. They were read by one further reviewer, who was given the requirements, the plan and those three changes, and whose findings are rows 16 to 23. Rows 24 to 27 are weaknesses of the decision benches that a probe of the SKY130 quantizer showed, or that came up while the benches were rebuilt from one template.

Each case is listed in the table below with its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Benches that apply +/-1 mV about 0 V see only one sign once the extracted cell has a 3 mV systematic offset, so the delay run is void, the energy run misses the output toggle and every noise count is zero.
     - high
     - Every bench finds the trip point by bisection and applies its inputs about it, the energy measure fails without one toggle per decision, the noise fit needs two counts strictly inside 5 to 95 %, and the offset search fails when it does not bracket.
     - ``test_delay_with_series_source``, ``test_energy_with_series_source``, ``test_energy_fails_without_a_toggle_at_every_decision``, ``test_trip_point_outside_search_range_fails`` (every decision bench) and the 3 mV case of ``tests/test_noise.py``; trip_mv printed in every sign-off run.
   * - 2
     - A single-row ABBA pair leaves one device's drains at the row ends, and the extra diffusion and gate edges give 6 to 20 mV of systematic offset after extraction.
     - high
     - Two rows, ABBA over BAAB, with the drain inside every unit, dummies on the tail net only, and mirrored routing of dip and din. The own layout rule check compares the two drain nets.
     - ``make layout-check`` on every built layout, ``tests/test_layout_rules.py``, and the offset_systematic stretch row at every corner.
   * - 3
     - A trnoise source whose bandwidth is taken from a static .noise output pole is almost frozen over one decision and reads a quarter of the true noise.
     - high
     - NT at most a tenth of the integration time, rms from the white .noise density, the source between hold capacitor and gate, reset and latch noise added, and a clock period of 40 ns or less.
     - ``test_source_matches_noise_on_a_static_rc``, ``test_noise_agrees_at_half_the_step``, ``test_noise_lies_near_the_hand_value`` (a listed miss, see the SKY130 datasheet, section 6); the noise row at every corner.
   * - 4
     - The SKY130 energy budget left out the channel charge of an input pair driven into triode, and realistic sizes gave 136 to 180 fJ.
     - high
     - A capacitive tail bounds the preamp integration, and the first sizing budgets every stage. The extracted figure is in the SKY130 datasheet.
     - The energy row at every corner on the extracted netlist. The test of the first-cut energy against the bench belongs to the sizing tool and is pending.
   * - 5
     - With 40 and 20 fixed-seed samples, a design whose true offset sigma is 6 mV passes every offset row only rarely.
     - high
     - The accelerometer spec file sizes for 4.0 mV at the worst corner while the limit stays 6 mV.
     - The offset rows at every corner. The 300-sample runs and the test that a 4.1 mV prediction is refused belong to the sizing tool and are pending.
   * - 6
     - The latch pair's offset, divided by a preamp gain of 5 to 10, still adds 3 to 4.5 mV at the input.
     - medium
     - The latch input pair is sized for its share of the offset at the corner with the lowest gain.
     - The offset rows at every corner. The first-cut comparison against a 300-sample run belongs to the sizing tool and is pending.
   * - 7
     - Choosing the largest value for a max row and the smallest for a min row passes a two-sided row that is violated on the other side at another corner.
     - medium
     - Least margin against every bound, with mean - 3 sigma against min and mean + 3 sigma against max.
     - Belongs to the sizing tool's worst-corner selection, which is not built yet and is pending.
   * - 8
     - Off-grid widths from an optimiser break SG13G2 PCells and differ from the schematic by more than LVS allows.
     - medium
     - Finger widths are checked against the kit grid when a design is read and when a layout is drawn.
     - ``test_off_grid_finger_width_is_refused``; the SG13G2 grid belongs to the SG13G2 port and is pending.
   * - 9
     - A kickback window that holds the input reload reads about 50 mV for every design, and large inputs were never tried.
     - medium
     - The window runs from the switch opening to just before it closes, and the bench prints kickback at +/-1 mV and +/-200 mV.
     - ``test_kickback_ignores_a_reload_step`` and the kickback row at every corner.
   * - 10
     - The loop model needs a hysteresis figure that no bench printed.
     - low
     - The offset bench runs two monotonic bisections after high and low decisions and prints offset_mv and hysteresis_mv.
     - ``test_offset_recovers_trip_and_hysteresis``; the loop-model test belongs to the loop model and is pending.
   * - 11
     - With one ngspice process per corner, sample and condition, and a 4 us noise bench, CI would take 37 to 112 minutes.
     - high
     - The noise bench runs at a short period, the four offset rows share one set of runs, and the measured times are recorded.
     - The timed sign-off and CI runs in the SKY130 datasheet.
   * - 12
     - No output load was defined, so delay and energy could pass on a comparator that drives nothing, while 10 fF on each output adds about 32 fJ and an edge that can pass 2 ns.
     - high
     - The spec file gives 5 fF on each output (a flip-flop input and its wire), and every bench connects it from the same value through the generated bench parameters.
     - Every bench, and the energy row that counts the charge of that load.
   * - 13
     - The plan asks for L of 0.35 um or more on every PMOS that sits off, but at that length the SKY130 latch and output stages missed the delay target at ss_cold.
     - medium
     - PMOS length 0.25 um. The kit's models give 3.7 pA/um of leakage at ff and 85 C (2.0 pA/um at 0.35 um, 1.16 nA/um at 0.18 um), which is well inside the energy budget.
     - The energy rows at ff_hot and at 125 C on the extracted netlist.
   * - 14
     - NOR gates of the set-reset latch load lp and ln with an input capacitance that depends on the stored decision, which gave more than 1 mV of hysteresis in schematic runs.
     - high
     - lp and ln drive inverters whose input swings the same way every cycle, and the set-reset latch is made of NAND gates behind them.
     - The hysteresis stretch row and the offset rows.
   * - 15
     - A tail switched off by the latch decision costs a gate that toggles every cycle and loads lp and ln unequally, while the capacitive tail already bounds the integration.
     - low
     - The capacitive tail alone bounds the integration. Schematic runs at 4 us periods gave less energy without the cut-off at tt and at ff_hot.
     - The energy row at every corner.
   * - 16
     - The tail capacitor does not end the integration before the latch decides. dip and din fall to about 0.2 V, so the input pair ends each decision in triode and draws its channel charge from the inputs.
     - medium
     - None in this sizing. The decision is taken before the pair leaves saturation, and the cost appears as energy and kickback, both measured on the extracted layout.
     - The energy and kickback rows at every corner.
   * - 17
     - The preamp gain at the latch turn-on is 6 to 13, below the plan's figure, so the latch's own offset and noise weigh more at the input.
     - medium
     - The latch input pair is sized for its share at the lowest gain (row 6). The noise bench measures the gain at each corner and refers the latch noise with it.
     - The offset rows and the noise row at every corner.
   * - 18
     - The input pair drawn as eight 0.84 um fingers a side has about 40 % more VT mismatch than one wide device, because the kit's mismatch scales with finger width.
     - medium
     - Accepted. The first sizing predicts 4.1 mV for the pair as drawn, and the offset rows run on the extracted netlist.
     - The offset_sigma and offset_sigma_corners rows.
   * - 19
     - The latch's cross-coupled NMOS at 0.42/0.15 um has a large VT spread of its own.
     - medium
     - None. Its share reaches the input divided by the preamp gain and the latch input gain, and the offset rows hold it.
     - The offset rows at every corner.
   * - 20
     - While the latch regenerates, lp and ln both start to rise, so both buffer outputs can fall for a moment and both comparator outputs go low together.
     - low
     - None in this sizing. The overlap ends within the delay of the set-reset latch, and a flip-flop that samples outp must wait for the delay row's figure in any case.
     - Not tested. The delay and energy benches judge only the settled outputs.
   * - 21
     - Off-state leakage was budgeted per device, not per micrometre of width, and grows quickly with temperature.
     - low
     - The energy bench measures the whole cell over a 4 us period, which includes the leakage of every device.
     - The energy row at ff_hot and the energy_125c stretch row.
   * - 22
     - The 5 fF output load of row 12 is a figure of the project, not of the specification.
     - low
     - Stated as such in the spec file and the datasheet. A user with another load changes the spec file, and every bench follows it.
     - The generated bench parameters, rebuilt and compared in every sign-off run.
   * - 23
     - The schematic energy of this sizing already lies near 150 fJ, so the wiring of any layout takes it past the limit.
     - high
     - No fix. Three recorded attempts on sizes and floorplan did not reach the limit (SKY130 datasheet, section 7), and the row is pending with its extracted figure.
     - The energy row at every corner, pending.
   * - 24
     - A cell whose outn sits at mid-rail or is stuck at vss passed the offset, delay and kickback rows, because every bench read a decision from the sign of outp - outn and timed outp alone.
     - high
     - A decision is read only when outp and outn are complementary and each lies within 10 % of the supply of its rail, or the run is void. The delay bench times the settled edge of both outputs at both signs, and each figure is judged.
     - ``test_outputs_must_lie_near_their_rails`` (outputs at 9 % and 11 % of either rail), ``test_outputs_high_together_are_refused``, ``test_kit_cell_with_a_broken_outn_is_refused`` and ``test_delay_times_the_slower_output`` in ``tests/test_benches.py``.
   * - 25
     - A decision that reaches the outputs only after the bench's 10 ns high phase is read as the held conditioning decision. It pulls the two bisections of the offset bench apart by the same amount in opposite directions, so it showed only in the stretch hysteresis row.
     - medium
     - The end of each bisection bracket that reads like the conditioning decision is decided once more with the application's 2 us high phase, and a different decision makes the run void in every decision bench.
     - ``test_late_decisions_are_refused`` (latch time constant 1 ns and 2 ns), ``test_decisions_late_within_the_resolution_are_taken`` (0.85 ns) and ``test_delay_follows_the_latch_time_constant`` (0.5 ns), on the behavioural comparator.
   * - 26
     - The energy row counted only the supply current, so a clock load moved into the clk pin would leave the figure.
     - medium
     - energy_fj adds the charge that the clock source sends into clk from the middle of each reset to the middle of the high phase after it, times VDD, as a driver from vdd would draw it. The clock share is printed as clock_fj.
     - ``test_clock_share_against_the_gate_capacitance`` (within 30 % of the oxide and overlap capacitance of the clock inverter times VDD squared) and the energy row at every corner.
   * - 27
     - A transient that ngspice stops early (for example with 'timestep too small') leaves a plot whose last point the benches read as a decision.
     - low
     - A read fails unless the transient reached the read time. The sign-off voids such a run on its ngspice error as well.
     - ``test_a_transient_that_stops_early_is_not_read``.
