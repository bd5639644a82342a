..
   ----------------------------------------------------------------------------
   quantizer_sky130.rst    Datasheet of the SKY130 quantizer comparator
   ----------------------------------------------------------------------------

=================================
SKY130 quantizer comparator
=================================

1. Circuit
==========

The comparator is the 1-bit quantizer of the fourth-order sigma-delta interface of the high-Q MEMS accelerometer ("A High-Performance Digital Interface Circuit for a High-Q Micro-Electromechanical System Accelerometer", sections 2.3 and 3.1). It decides once per 4 us clock period at 250 kHz, on the rising edge of clk, and resets while clk is low. Every device is a sky130_fd_pr__nfet_01v8 or pfet_01v8 at 1.8 V, and the input common mode is 0.9 V.

The stages are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Stage
     - Devices
     - Operation
   * - clock buffer
     - two inverters, clk to clkb to clki
     - every clocked gate is driven from inside the cell, so its energy is drawn from vdd
   * - preamp
     - NMOS pair xin1/xin2 (8 fingers a side) with 4 dummies, tail switch xtail on clki, MOS capacitor xcap (gate on vdd) on node ct, ct reset xcrst on clkb, PMOS resets xrst1/xrst2 on clki
     - dip and din are held at vdd while clk is low and are discharged by the pair into the tail capacitor while clk is high, which bounds the charge that one decision takes
   * - latch
     - PMOS tail xlt on clkb, PMOS inputs xlin1/xlin2 on dip/din, cross-coupled xlp1/xlp2 and xln1/xln2, NMOS resets xlr1 to xlr4 on clkb
     - lp, ln, xp and xn are held at vss while clk is low, and regenerate once dip or din falls below vdd - abs(Vtp)
   * - buffers
     - inverters lp to lpb and ln to lnb
     - give the set-reset latch an input whose load does not depend on the stored decision
   * - set-reset latch
     - q = nand(lpb, qb), qb = nand(lnb, q)
     - holds the decision through the reset half of the period
   * - outputs
     - inverters, outp = not qb, outn = not q
     - drive the 5 fF load of each output

2. Ports
========

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input held on 2 pF each, common mode 0.9 V
   * - clk
     - input
     - decision clock, a decision starts on the rising edge
   * - outp, outn
     - output
     - set-reset latch outputs, outp high when inp > inn, 5 fF load each
   * - vdd, vss
     - supply
     - 1.8 V and ground

3. First sizing
===============

3.1 Device sizes
----------------

The sizes are those of ``designs/sky130/accelerometer.toml``, rendered into ``cells/comparator_sky130.spice``. Every PMOS has L = 0.25 um, because the kit's models give 3.7 pA/um of off-state leakage at ff and 85 C at that length (2.0 pA/um at 0.35 um, 1.16 nA/um at 0.18 um), and the shorter length was needed for the delay (design review, row 13).

The device sizes are listed in the table below, as total width, length and fingers.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Role
     - Devices
     - W / L (um), fingers
   * - clock inverter 1
     - xck1n, xck1p
     - 0.42/0.15, 0.84/0.25
   * - clock inverter 2
     - xck2n, xck2p
     - 0.42/0.15, 0.42/0.25
   * - input pair
     - xin1, xin2
     - 6.72/0.5, 8 fingers
   * - dummies
     - xdum1 to xdum4
     - 0.84/0.5
   * - tail switch
     - xtail
     - 1.0/0.15
   * - tail capacitor
     - xcap
     - 4.0/5.0
   * - tail reset
     - xcrst
     - 0.42/0.15
   * - preamp resets
     - xrst1, xrst2
     - 0.42/0.25
   * - latch tail
     - xlt
     - 1.0/0.25
   * - latch inputs
     - xlin1, xlin2
     - 1.4/0.25
   * - latch cross-coupled
     - xlp1, xlp2 and xln1, xln2
     - 0.42/0.25 and 0.42/0.15
   * - latch resets
     - xlr1 to xlr4
     - 0.42/0.15
   * - buffers
     - xbf1, xbf2
     - 0.42/0.15, 0.42/0.25
   * - NAND gates
     - xsr1 to xsr4
     - 0.42/0.15, 0.42/0.25
   * - output inverters
     - xout1, xout2
     - 0.42/0.15, 0.84/0.25

3.2 Stage equations
-------------------

The equations below set the first sizes. Device figures come from single-device operating points of the kit's tt models at 27 C (pair at VGS = 0.9 V), and mismatch figures from the kit's mismatch parameters (sw_mm_vth0 of 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, each scaled by the kit's length, width and area factors).

Offset. The input-referred offset sigma is

   sigma_os = sqrt( sigma_pair^2 + (sigma_latch / G)^2 ),   G = (gm/ID) abs(Vtp)

The pair's VT difference has sigma_pair = 3.0 mV as one 6.72/0.5 device a side, and 4.1 mV once it is extracted as eight 0.84 um fingers, because the kit's width factor penalises narrow fingers. The latch input pair (1.4/0.25) has sigma_latch = 23 mV. The pair's gm/ID runs from 6.9 at the start of the integration (ID = 117 uA a side) to 14.9 once the tail has risen by 0.15 V, and abs(Vtp) = 0.87 V at L = 0.25 um, so G lies between 6 and 13. The prediction is 3.7 to 4.9 mV at tt for the schematic, against the 4.0 mV target of the spec file. The schematic gives 2.94 mV over 40 mismatch samples at tt (``signoff sim signoff/quantizer_sky130.toml offset --schematic --corner tt --samples 40``, on the sizing of this datasheet). This lies close to the pair's share for one wide device a side, and the extracted netlist with eight fingers a side gives more (section 6).

Delay. The delay is the sum of the clock buffer, the integration to the latch turn-on point, the regeneration and three gates to outp:

   t_d = t_clock + C_out abs(Vtp) / I_int + tau ln(V_swing / (G dV_in)) + t_gates

With C_out = 7 fF of devices on dip and din and an average integration current of 40 uA, the integration takes about 150 ps. An earlier probe of the schematic at tt, whose runs were not kept, split its delay into 0.16 ns of clock buffer, 0.39 ns of integration, 0.65 ns of latch and 0.38 ns of gates. The delay bench on the schematic with junction areas gives at most 1.51 ns at tt and 1.97 ns at ss_cold over its four output edges (``signoff sim signoff/quantizer_sky130.toml delay --schematic --corner tt,ss_cold``, on the sizing of this datasheet), so the schematic meets the 2 ns limit and misses the 1.6 ns target at ss_cold.

Energy. Every net that is charged from vdd once per decision counts C VDD dV:

   E = VDD ( sum C_i dV_i + C_tail dV_ct ) + VDD I_leak T

The stage budget came to 140 fJ at tt before junction areas were added to the netlist (clock buffer 32 fJ, preamp 43 fJ, latch 28 fJ, buffers and set-reset latch 19 fJ, output inverters and their 5 fF loads 19 fJ, from probe runs that were not kept). Leakage is below 1 fJ at 4 us from the figure above. With the junction areas of the drawn devices the energy bench gives 184 fJ at tt and 195 fJ at ff_hot on the schematic (``signoff sim signoff/quantizer_sky130.toml energy --schematic --corner tt,ff_hot``), so this sizing misses the 150 fJ limit before any wiring is added. Of these, the clk pin draws 6.2 fJ at tt and 6.5 fJ at ff_hot.

The clk pin drives only the first clock inverter (xck1n 0.42/0.15 um, xck1p 0.84/0.25 um), so its share is about the inverter's gate capacitance times VDD squared. With the oxide thickness and gate overlap of the two devices' tt models (4.148 nm and 0.245 fF/um a side for the nfet, 4.23 nm and 0.052 fF/um for the pfet), the oxide area gives 2.24 fF and the overlaps 0.29 fF, so 2.53 fF and 8.2 fJ. The bench's 6.2 fJ is 0.75 of that. The hand value counts the whole oxide capacitance over the full swing, while each channel forms or vanishes only beyond a threshold voltage. ``test_clock_share_against_the_gate_capacitance`` holds the two within 30 %.

Noise. The input-referred noise sigma of the integrating preamp is

   sigma_n = sqrt( 4 k T gamma / ((gm/ID) C_out abs(Vtp)) )

which is 0.52 mV for gamma = 1, gm/ID = 10 and C_out = 7 fF. The noise bench evaluates the same expression on the schematic at tt with the figures of its own runs, gamma = 1.9 from the .noise density, gm/ID = 12.9 and C_out = 4.6 fF, and gets 0.78 mV, against 0.47 mV from its decisions (``.venv/bin/python benches/noise.py --corner tt --netlist cells/comparator_sky130.spice --hand``, section 7).

Kickback. A held input moves by the charge that its gate sends back, (C_gs dV_s + C_gd dV_d) / C_hold. With C_gs of about 19 fF, a tail rise of 0.2 V, 1.7 fF of gate overlap and a drain swing of 1.6 V, this is about 3 mV on 2 pF.

Area. The devices take well under 100 um^2, so the area is set by the wiring of the layout.

4. Benches
==========

Every bench holds each input on the 2 pF hold capacitor of the application through a switch that opens 1 ns before the rising clock edge, loads each output with 5 fF, and takes both values from the generated parameter file ``benches/accelerometer_quantizer.spice``. The 5 fF load is a figure of this project (a flip-flop input and its wire), because the specification gives none. Every bench first finds the trip point by bisection over +/-150 mV and applies its inputs about it, so a systematic offset of the extracted cell never leaves a bench with one sign only.

The offset, delay, energy and kickback decks are rendered by ``kowla benches`` (``make views`` into ``build/benches``, ``make cells`` into ``benches/``) from one template each in ``templates/benches/``. The templates share one base, which holds the circuit, the trip search and the reading of a decision, and the sign-off compares each committed deck with its rendering.

The benches are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Bench
     - Figures
     - Method
   * - offset
     - offset_mv, hysteresis_mv
     - two monotonic bisections to 50 uV, one after a low and one after a high decision, each decision after a 2 us reset as in the application
   * - delay
     - delay_ns
     - clk rising to the last crossing of half supply before the read, for outp and for outn, at trip + 1 mV after a low decision and at trip - 1 mV after a high one, so four figures, each judged by the delay row
   * - energy
     - energy_fj, clock_fj
     - charge drawn from vdd over four 4 us periods that alternate between trip - 1 mV and trip + 1 mV, plus the charge that the clock source sends into clk from the middle of each reset to the middle of the high phase after it, times VDD and divided by four, with exactly one output toggle required in each period; clock_fj is the clock share alone
   * - kickback
     - kickback_mv
     - largest excursion of a held input from the switch opening to 1 ns before it closes, at +/-1 mV and +/-200 mV about the trip point
   * - noise
     - noise_mv
     - probit fit of the decisions at five input levels about the trip point, 400 decisions each, with noise sources at the gates (section 4.2)

The clock source is counted as a CMOS driver from vdd would draw its charge, by what it sends into clk while clk rises and stays high. The charge that clk returns on the falling edge would go to ground. Each period's sum runs over whole time steps from one flat part of clk to the next, because the trapezoidal method makes capacitor currents ring from step to step in the idle phases, and only sums over whole steps cancel that ringing.

4.1 Reading a decision
----------------------

A decision is read 1 ns before the clock falls. It is taken only when outp and outn are complementary and each lies within 10 % of the supply of its rail (0.18 V at 1.8 V). Any other read makes the run void, so a cell whose outn sits at mid-rail or is stuck at vss gives no figure, although its outp decides correctly. The one exception is a trial of the trip search, where the latch can still be deciding at the read because the input lies so close to the trip point. Such a trial is decided again with the application's 2 us high phase, and an output off its rail there makes the run void. A void run prints no figure, and a failed measure names the reason. The reasons are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Failed measure
     - Reason
   * - no_trip_point
     - the decisions at -150 mV and +150 mV do not bracket the trip point
   * - outputs_off_rails
     - a read found an output outside 10 % of the supply of its rail, or both outputs on one side
   * - stopped_transient
     - a transient ended before its read time, for example on 'timestep too small'
   * - late_decision
     - one resolution step past the end of a bisection bracket, the decision changed with the application's high phase
   * - missed_toggle
     - a period of the energy window held other than one output toggle
   * - wrong_decision
     - a decision of the delay, energy or kickback runs differs from the sign of its input about the trip point

The benches run a short 10 ns high phase, and a decision that reaches the outputs only after it is read as the held conditioning decision. Near the trip point that pulls the bisection after a low decision up and the one after a high decision down by the same amount, which would show only in the stretch hysteresis row. Each bisection therefore ends with one more decision, one resolution step (50 uV) past the end of its bracket that read like the conditioning decision, with the application's 2 us high phase. A different decision there means that late decisions moved the bracket by more than the resolution, and the run is void. Every latch is slow within some microvolts of its trip point, and this step keeps such decisions, which move the figure by less than the resolution, from voiding a run. A decision that needs more than 2 us is not told apart from the held one, as it would be lost in the application as well.

The cases of ``tests/test_benches.py`` are listed in the table below. The kit-cell cases wrap the SKY130 schematic, and the behavioural comparator of ``tests/cases`` sets its trip point, hysteresis, output levels and latch time constant by parameters.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Case
     - Result in every decision bench
   * - outn held at mid-rail by two 1 GOhm resistors (kit cell)
     - refused, outputs_off_rails
   * - outn shorted to vss (kit cell)
     - refused, outputs_off_rails
   * - outp or outn at 9 % of the supply from its rail, on either rail
     - taken, trip point within 0.05 mV
   * - outp or outn at 11 % of the supply from its rail, on either rail
     - refused, outputs_off_rails
   * - outn high at both decisions
     - refused, outputs_off_rails
   * - latch time constant 2 ns or 1 ns, so decisions within 11 mV or 126 uV of the trip point come after the read
     - refused, late_decision
   * - latch time constant 0.85 ns, late decisions within 26 uV of the trip point
     - taken, offset within 0.05 mV and hysteresis within 0.1 mV
   * - latch time constant 0.5 ns, delay bench
     - taken, delay within 2 % of 0.5 ns ln(1 V / 1 mV)
   * - every transient halted at 1 us
     - refused, stopped_transient
   * - 50 fF more on outn (kit cell), delay bench
     - outn's two delays exceed outp's by more than 0.1 ns, and outp's stay within 1 %

4.2 Noise bench
---------------

The noise bench (``benches/noise.py``) runs in four steps at each corner.

The setup run finds the trip point by bisection and records two decisions at trip +/- 0.1 mV. From these it takes the preamp integration time T_int (tail halfway down to the latch turn-on at VDD - abs(Vtp)), the latch time, the output delay and the preamp gain at the latch turn-on.

The density run takes .noise at that bias. The white part of the input-referred density of the preamp is fitted over 1/(20 T_int) to 1/(2 T_int), and the reset noise kT/C of dip and din and the latch's own noise, each divided by the preamp gain, are added as an equivalent white density over T_int.

Each gate gets its own source between the hold capacitor and the gate, with half that density. A source holds Gaussian samples every NT = T_int/10 with linear interpolation between them, as trnoise draws them, with rms sqrt(S/(2 NT)). The samples are drawn from a fixed seed, per input level and side, and are non-zero only inside a window that opens 3 NT before the tail starts to fall and closes once the latch has decided. The window run checks that close by reversing the input by 10 mV at the window end, and widens the window in steps of latch times up to the output delay until the reversal no longer changes the decision. The clock period is the delay plus five latch times plus a 1.5 ns reset, which is 3.7 ns at tt on the schematic and at most 40 ns.

The count run then makes 400 decisions at each of five levels at -1.2, -0.6, 0, 0.6 and 1.2 times the expected sigma about the trip point. A Gaussian CDF is fitted to the counts by maximum likelihood, and the fit is refused unless at least two counts lie strictly between 5 % and 95 %, and repeated once with the levels at the fitted sigma if a level falls more than 2 sigma from the trip point.

Every decision that the noise bench reads, in the bisection of the setup run, in the window run and in the counts, follows the rule of section 4.1, with both outputs within 10 % of the supply of their rails. A bisection trial or a window decision off its rails stops the bench. A count read off its rails is undecided, and more than 0.5 % undecided reads stop it. The mid-rail and stuck outn cells of section 4.1 are refused at the setup run (``test_broken_outn_is_refused_at_the_setup_run``). The bench reads a flat comparator, because it probes the inner nets by name, so those two tests place the wrapped kit cell's devices directly in the case.

The source was chosen over ngspice's own trnoise because trnoise does not repeat between runs, so a fixed-seed figure could not be had. The static check in ``tests/test_noise.py`` drives an RC filter with a source sized in the same way and compares the transient rms with the integrated .noise output.

5. Layout
=========

The layout is drawn by ``src/kowla/layout/`` with klayout.db from ``cells/comparator_sky130.spice`` (``make layout``), with its own SKY130 device primitives and no kit cell or PCell. In the CI run of section 6, ``make layout`` drew a cell 9.46 um wide and 26.04 um high (246.3 um^2), within the 1000 um^2 area row.

The input pair sits at the top in two rows, ABBA over BAAB, each device drawn as eight 0.84/0.5 um units with its drain inside the unit and a dummy at each row end on the tail net. A closed p+ tap ring on vss (9.21 by 5.62 um) surrounds the pair. Below it, five rows follow the signal flow: the latch NMOS with the preamp tail switch and the buffer NMOS, the latch PMOS with the preamp resets and the buffer PMOS, the PMOS and NMOS of the clock buffer, set-reset latch and output inverters, and the tail capacitor with its reset. The devices are placed as mirror pairs about the cell's vertical axis, with the shared devices (tail switch, latch tail, clock buffer) centred on it, and the router draws dip and din, xp and xn, lp and ln, and the set-reset and output nets as mirror images on met1 to met3. Every port is labelled on metal.

In the same run, the own layout rule check (``make layout-check``) found the ring closed and on vss, both pair rows ending in dummies, and the drain nets dip and din equal at 1.0605 um^2 of diffusion, 10.37 um of perimeter and 9 gate edges each.

The extracted netlist of that run's sign-off adds 58.9 fF of wiring capacitance in all, of which 32.4 fF touches vss and 12.9 fF vdd. The largest shares on switching nets are listed in the table below, each the sum of the net's capacitances to every other net.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Net
     - Wiring (fF)
   * - clkb
     - 7.96
   * - tail, clki
     - 5.23, 5.21
   * - dip, din
     - 4.71, 4.72
   * - inp, inn
     - 4.69, 4.50
   * - lp, ln
     - 4.37, 4.37
   * - ct
     - 4.23
   * - q, qb
     - 3.84, 3.83
   * - lpb, lnb
     - 2.95, 2.96
   * - xp, xn
     - 1.59, 1.58
   * - outp, outn
     - 1.40, 1.41

6. Sign-off figures
===================

The figures below come from ``signoff run signoff/quantizer_sky130.toml`` on the benches of section 4, run whole by ``bash .ci/run`` on a fresh clone of commit 0732a49 with CI=true and an empty HOME (signoff 1.6c). It ended in SIGNOFF OPEN. DRC, LVS, extraction, the rebuilt views, the lock and the four faults passed, and the spec check met 8 of its 10 binding rows. Delay and energy are missed and stand in ``signoff/pending``.

The extraction was Magic's, run by the sign-off on the GDS of ``make layout``, with parasitics "c": coupling capacitances between nets and to the substrate, 179 capacitors and 58.9 fF in all, and no wire resistance. Every bench ran on that extracted netlist. An RC extraction has not been run.

The figures of the binding rows at each corner are listed in the table below. Offset rows take 40 mismatch samples at tt and 20 at each other corner, and the offset bound is the larger of mean + 3 sigma and mean - 3 sigma in magnitude. Delay is the largest of the four output edges, which is the rising edge of outp at tt, ff_cold and fs and that of outn at the other corners. Kickback is the largest of the four inputs. The clock share is the part of the energy that the clk pin draws (clock_fj), read from the runs' logs.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - sf
     - fs
   * - offset sigma (6 mV)
     - 4.56
     - 3.26
     - 3.20
     - 3.33
     - 3.19
     - 3.34
     - 3.22
   * - offset bound (18 mV)
     - 14.16
     - 10.40
     - 10.07
     - 10.77
     - 10.15
     - 10.80
     - 10.21
   * - delay (2 ns)
     - 3.14
     - 3.66
     - 4.64
     - 2.36
     - 2.87
     - 3.08
     - 3.55
   * - noise (1 mV)
     - 0.341
     - 0.355
     - 0.237
     - 0.467
     - 0.278
     - 0.365
     - 0.323
   * - energy (150 fJ)
     - 314
     - 324
     - 301
     - 329
     - 302
     - 311
     - 318
   * - clock share of energy
     - 11.7
     - 11.8
     - 11.4
     - 12.0
     - 11.6
     - 11.6
     - 11.8
   * - kickback (15 mV)
     - 5.25
     - 5.29
     - 4.74
     - 5.75
     - 5.18
     - 5.52
     - 4.97

Against the previous CI run (commit 09c9857), whose benches read outp alone and left the clk pin out of the energy, the offset statistics agree within 0.07 mV, the noise figures are equal, the kickback figures agree within 0.01 mV, and the energy rose by the clock share. The two rising edges differ by less than 10 ps at every corner, and outn's at ss_cold, 5 ps slower than outp's, is now the figure of the row.

The area is 246.3 um^2 against at most 1000 um^2. The stretch rows gave an offset without mismatch of at most 0.055 mV (ss_cold) and a hysteresis of at most 0.037 mV (ff_hot). The energy is 407 fJ at ff_hot and 1.98 V and 351 fJ at ff_hot and 125 C, both missed. The delay at 1.62 V counts as not measured, because at ss_cold and 1.62 V the run is void (late_decision). No decision reached the outputs within the delay bench's 10 ns high phase. At the other corners and 1.62 V it lay between 3.30 ns (ff_hot) and 6.45 ns (fs), read from the runs' logs. The loop and window rows have no bench yet.

The four faults were each caught: the halved input width by the offset_bound row, the opened latch cross-coupling by LVS, and the removed guard ring and dummies by the own layout rule check.

7. Open items
=============

The delay and energy rows are missed on the extracted layout, and the energy row already on the schematic. The schematic of this sizing gives 1.97 ns at ss_cold and 195 fJ at ff_hot, so the wiring of the generated layout accounts for most of the delay and for about 134 fJ of the energy. Its largest shares sit on the clock nets, the preamp tail and outputs, and the latch and set-reset nets (section 5). Both rows stay in ``signoff/pending`` with their figures.

Three attempts were made on a separate copy of this tree to bring both rows within their limits, and none was kept. Their figures are listed in the table below. Each comes from ``signoff sim signoff/quantizer_sky130.toml`` with the delay, energy and offset benches on the extracted layout of the changed tree (offset with 40 samples at tt), except the figures of the floorplan variants of attempt 1. Those were read from a stage-split ngspice harness on the netlist of ``signoff extract``, which matched the delay and energy benches within 0.3 % on this tree. None of these changed trees is committed. The energy figures of the table were taken before the energy bench counted the charge drawn from the clk pin, which adds 12 fJ at ff_hot on the extracted layout of this design (section 6).

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 14 14 12

   * - No.
     - Change
     - Delay ss_cold (ns)
     - Energy ff_hot (fJ)
     - Offset sigma tt (mV)
     - Wiring (fF)
   * - 0
     - this tree
     - 4.64
     - 317
     - 4.57
     - 58.9
   * - 1
     - about 20 floorplan and router variants with the sizes unchanged (row order, channel tracks, grid pitch 400 to 560 nm, layer costs), best of them
     - 4.60
     - 302 at tt
     - not run
     - 58.6
   * - 2
     - clock inverters and output PMOS resized, latch inputs 0.84 um, input pair L 0.35 um, logic channel of 5 tracks
     - 4.41
     - 314
     - 6.39
     - not read
   * - 3
     - as attempt 2 with input pair L 0.45 um
     - 4.55
     - 313
     - 5.10
     - not read

The routable floorplans all gave 56 to 64 fF of wiring. About 2.75 fF of the 4.7 fF on dip lies inside the input pair itself, between its drain and tail strips. With the extracted capacitances of one group of nets removed at a time, the ss_cold delay fell from 4.61 ns to 3.37 ns at best (the latch nets), and with every wiring capacitance scaled to 30 % the harness still gave 2.72 ns and 214 fJ. On the schematic, every device at its least size with the tail capacitor at L = 3 um gave 152 fJ at ff_hot and 3.04 ns at ss_cold, while this sizing gives 188 fJ and 1.97 ns. Within this topology, with the 6.72 um input pair of eight fingers and the 5 fF loads, the two rows could not be met together in these attempts, and both stay missed with the figures of section 6.

The noise bench misses the hand value of the stage equations. On the schematic at tt it gives 0.47 mV against 0.78 mV from the stage equation of section 3.2 (the run named there), a ratio of 0.60, outside the factor of 1.3 that its test asks, so ``test_noise_lies_near_the_hand_value`` is kept as an expected failure. The hand value takes the pair's gm/ID at the latch turn-on for the whole integration. The bench stays within a factor of 1.4 of the estimate from its own .noise density, sqrt(S/(2 T_int)), which ``test_noise_lies_near_the_noise_estimate`` checks.

Both outputs can be low together for a moment while the latch regenerates (design review, row 20). No bench checks this.

8. Run times
============

The times of the CI run of section 6 are listed in the table below. The machine had 8 cores, and no other simulation ran on it during the run.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Step
     - Time
   * - pytest, including three noise bench runs and two noise setup runs on the schematic
     - 10 min 14 s
   * - sign-off spec check, all benches at every corner
     - 15 min 17 s
   * - sign-off faults, four entries
     - 4 min 9 s
   * - whole CI run (``bash .ci/run``)
     - 30 min 36 s
   * - CPU time of the whole CI run, user and system
     - 143 min 47 s

The CPU time lies over the plan's budget of 100 CPU minutes for both kits together, with SKY130 alone. The noise bench is the largest share, at 564 to 668 CPU seconds a corner on the extracted netlist in this run, most of it in the counting run of 2000 decisions.

The checks of section 4.1 were timed against the benches before them on the same machine, on a clone of commit 192e935 and on a copy of the sources of commit 0732a49, with ``signoff sim signoff/quantizer_sky130.toml BENCH --corner tt,ss_cold`` (for offset, the 40 and 20 mismatch samples of those corners) and ``signoff sim signoff/quantizer_sky130.toml noise --corner ff_hot``. The CPU times are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - Before (CPU s)
     - After (CPU s)
   * - offset, 60 samples
     - 1253
     - 1314
   * - delay
     - 60
     - 54
   * - energy
     - 88
     - 87
   * - kickback
     - 28
     - 30
   * - noise, ff_hot
     - 686
     - 653

Only the offset bench grew, by 5 %, from the decision at the application's high phase that ends each bisection. The other differences are small and go both ways. The earlier CI runs of this datasheet took 17 to 24 minutes, and the noise bench 390 to 440 CPU seconds a corner. The noise bench of commit 192e935 took 686 CPU seconds at ff_hot in the run above, so the longer CI run of section 6 does not come from the checks of section 4.1.
