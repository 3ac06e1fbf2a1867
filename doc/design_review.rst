Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand and with Python against the kit's model
files, without circuit simulation, and the plan was fixed for every finding. A
second reading of the plan added cases C1 to C3, a review of the first cut
added R1 to R9, a review of the later landings added R10 to R16, and a review
of the split between the trim bench, the whole circuit and the product-length
run added R17 to R20. A reading of the unit's model against the layout added
R21. R15 is open, and so is R14 at fast on the plain unit. The table keeps each
failing case, its severity, the fix and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A driver that holds a gate at a rail sits across its MOSCAP at 915 MHz
       and adds X_m²/R at rf. The 1 to 6 kΩ that a 50 ns edge needs gives r0 of
       9 to 20 Ω, a separation of 0.54 to 0.57 and a magnitude difference
       of 0.07.
     - high
     - Two-level starving current. The edge current flows for about 100 ns
       after each input change, timed by a starved delay, and a trickle of about
       0.25 µA then holds the rail with more than 100 kΩ.
     - calibrated prints r0_ohm and r1_ohm. settle runs at every corner.
       unit_cv prints the loss with the driver attached.
   * - DR2
     - The offset box had no margin. abs(d) = 3.5 Ω at a = 38 Ω gives a
       magnitude difference of 0.057, and r0 = 5 Ω with r1 = 0 alone gives 0.015.
     - high
     - Design box abs(d) ≤ 2.5 Ω, r ≤ 3 Ω, abs(r0 - r1) ≤ 1.5 Ω. The 5-bit
       trim stays. The LSB is about 1.6 Ω with rounding and both-edge counting.
     - calibrated prints d_ohm and a_ohm at every corner and mismatch sample.
   * - DR3
     - The search truncates. A replica centred at code 16.9 returns 16, an
       error of up to a whole LSB on one side.
     - high
     - C_ref0 and C_ref1 are sized half an LSB toward larger capacitance, so
       the search rounds.
     - The logic test centre_16_9_rounds_up and its neighbours (k + 0.9 returns
       k + 1). calibrated prints the code.
   * - DR4
     - A silent oscillator hangs a count handshake, so cal_done never rises.
       Zero counts without a handshake drive the code to 0 (d = -43 Ω).
     - high
     - Free-running Gray counters sampled in the clk domain, a plausibility
       check on every count, and a fall-back to code 16 with cal_fault and a
       normal hand-over. The drivers' edge and hold currents mirror iref too,
       so while cal_fault is high thembs_bias feeds its reference diode from
       an internal source of about 1 µA.
     - The logic test cases dead_oscillator, runaway_oscillator and
       oscillator_dies_mid_search. The whole circuit with iref open
       (``make iref-open``, tt, schematic, 503 s of CPU) ends with cal_fault,
       code 16 and cal_done 10.6 µs after reset release, and then follows
       the 20 half-bits of the FM0 pattern with none wrong. Before the
       fallback source the base gate was not driven and 10 half-bits were
       wrong.
   * - DR5
     - Parked trim units add capacitance to both states. Units that are scaled
       copies of the branch (c1/c0 = 1.5) leave the base group unable to supply
       the 290 fF swing.
     - medium
     - Unit series ratio c1/c0 of about 1.9 at every corner.
     - unit_cv prints c1/c0 at every corner. calibrated prints a_ohm.
   * - DR6
     - With one reference the comparator delay does not cancel. A 2 ns delay at
       the slow corner moves the mean by 1.1 Ω.
     - medium
     - The reference pair C_ref0 and C_ref1 matches the centred replica's two
       states.
     - osc prints the period with each load. calibrated prints d_ohm at the
       slow corner.
   * - DR7
     - Floating replica gates leak and droop by 0.15 to 0.3 V over a window.
     - medium
     - No gate floats. The replica stays on its own drivers.
     - unit_cv prints the gate leakage. osc prints the replica gate ripple.
   * - DR8
     - Plain sg13_lv_nmos instances have no gate, bulk or channel resistance,
       so no figure would contain the branch loss.
     - medium
     - Replaced by R21. The units are the plain cell, whose model has no
       such loss, and the design notes estimate it by hand.
     - unit_cv prints the unit's loss. core_reactance prints r0 and r1 on the
       extracted core.
   * - DR9
     - Thirteen calibrated runs of 12 minutes leave no room in CI.
     - medium
     - At most 8 minutes of CPU per calibrated run, one kit device per group,
       and circuit faults aimed at the deck benches.
     - calibrated prints cpu_s for every run. Not met: the oscillator still
       needs 0.1 ns steps and a run costs 5,000 to 6,300 s (R1, design notes).
       Listed as open in signoff/pending.
   * - C1
     - Wiring on the replica's top plates counts eightfold, and nothing on the
       reference side cancels it. Each 1 fF on the replica alone reads as 8 fF
       of array, about 3 Ω.
     - high
     - Every load of the oscillator has an identical transmission gate, and
       C_ref0 and C_ref1 carry the same top-plate wire estimate as the
       replica, so the wiring cancels in the ratio. What remains after layout
       joins the offset budget.
     - The schematic carries the equal estimates. On the drawn core
       (``make core``, extracted by signoff) the replica's top plate has
       11.1 fF besides its coupling to its own gates, 0.2 fF above the mean of
       the two references, about 0.5 Ω (design notes, Core layout).
   * - C2
     - The replica's small trim groups are not 1/8 copies, because gate wiring
       and the driver's own output capacitance do not scale.
     - high
     - Each array gate carries eight times the replica's gate wire estimate.
       The drivers' own output capacitance does not scale below the kit's
       minimum widths, so the references carry the replica's excess as read at
       tt. Still open over corners: the fix is to load each array gate with
       eight times the replica driver's fixed capacitance.
     - replica_match prints eight replicas less the array at code 16, small
       signal: +15.3 to +16.1 fF over tt, slow and fast, so the excess is
       nearly the same at every corner and the fast miss comes mostly from the
       timed replica's state-0 gate (design notes). The array's gates do not
       carry the excess yet. Listed as open in signoff/pending.
   * - C3
     - The oscillator's triangle couples through the slices onto the replica
       gates (about 0.2 V peak to peak with a trickle-held gate), so the
       replica's C0 is not the array's.
     - medium
     - A full-strength hold was tried and fails, because it shorts the MOSCAP
       at the oscillator's frequency (design notes). The replica gates stay in
       trickle while timed, so the ripple stays. Still open: the fix is a
       smaller oscillator swing.
     - unit_cv prints c0_swing_ratio for 0.2 V and 0.04 V swings. osc prints
       the replica gate ripple (300 to 490 mV over the corners). Listed as
       open in signoff/pending.
   * - R1
     - The calibrated run costs about 2.5 hours of CPU at tt, because the
       first cut's oscillator needs 0.1 ns steps, so most rows have no figure.
     - high
     - Bench pins with pads, a supply through 1 Ω with 1 nF, iref into a
       1 pF pad, a steered oscillator and 282 instead of 339 PSP devices. Free
       steps still fail: the kit's PSP model has no iteration limiting and a
       small device's charge lies below ngspice's chgtol, so a comparator flip
       inside one long step sends Newton to NaN. Under the trtol of 1 that
       XSPICE sets, free steps run but take no fewer points than the 0.1 ns
       cap (design notes, four attempts). The run keeps 0.1 ns steps and
       costs 6,272 s at tt. Not met.
     - calibrated prints cpu_s, points_per_us and iterations_per_point.
       Listed as open in signoff/pending.
   * - R2
     - Eight whole-circuit runs for the mismatch row and two for the cap_cmim
       corners cannot fit in CI.
     - high
     - The trim bench times each load the search visits on transistors,
       applies the logic's rule in Python and takes the calibrated bench's
       .ac deck at every reachable code.
     - trim bench. One table of synthetic periods gives the same codes in the
       Icarus test and in the search's pytest.
   * - R3
     - The oscillator's waveform is not a triangle, with a charge-sharing
       step at each reversal and 75 fF of its own on every load.
     - medium
     - The timing current is steered into dump diodes rather than switched,
       and the oscillator's devices and wiring estimate are smaller.
     - osc prints the periods of every load, the counts per LSB, the
       C_ref0 period's load-independent share and the replica load's swing.
   * - R4
     - One kit device with a large m takes a single dW draw, so the mismatch
       run overstates the replica-to-array mismatch.
     - medium
     - One mismatch sample was compared with the base group and its replica
       split into 8 instances (design notes).
     - trim bench, the comparison in the design notes.
   * - R5
     - The README's main command ran a 2.5-hour job through a script that
       wrote its own corner header.
     - low
     - The script is gone. ``make calibrated`` runs the bench through
       ``signoff sim``, but the run still takes far longer than minutes.
     - README.
   * - R6
     - The synchronisers delay both count samples, so each window counts the
       boost cycle and misses its last one, and the search runs toward code 0.
     - high
     - Both samples are read one cycle later, so a window counts cycles 1 to
       G.
     - The Icarus test's cases with an oscillator that stops while boost is
       high, on every load and on the replica alone.
   * - R7
     - A trim bench that takes its .ac without the array's drivers misreads
       the mean by 4.5 Ω.
     - medium
     - The trim bench takes the calibrated bench's own .ac deck.
     - trim bench.
   * - R8
     - Count resolution misses its share at slow (7.4 counts per LSB).
     - high
     - Less fixed capacitance on the loads, 7 µA of timing current and the
       Schmitt trigger's PMOS feedback at the kit's minimum. At trtol = 1 the
       osc bench reads 11.5, 9.7 and 14.2 counts per LSB at tt, slow and
       fast between codes 16 and 17, but an earlier trim bench mismatch run read
       5.2 to 13.8 between its final code and the next, because the replica's
       gates drift after each boost (C3). The trim bench reports the worst
       figure over the codes that one count per window can reach. Partly
       met, listed in signoff/pending.
     - osc prints counts_per_lsb, trim prints counts_per_lsb and the worst
       figures.
   * - R9
     - Cutting devices from the trim and replica drivers saves little and
       breaks the replica's one-eighth scaling.
     - medium
     - Only shared devices were cut, identically for array and replica: one
       kit inverter per group drives both drivers' inputs, and thembs_bias
       makes one low-side hold bias for all twelve drivers.
     - osc prints the replica's and the references' periods at tt, slow and
       fast (design notes).
   * - R10
     - The replica's drivers carried the array's rail holds. At the
       oscillator's 50 to 120 MHz a 20 nA or 0.25 µA hold is comparable with
       a small replica group's reactance, so the timed step from code 16 to 17
       read 0.83 to 0.89 fF per state against 0.56 to 0.59 fF for one eighth
       of the array, and the search ended at code 4 at fast.
     - high
     - The replica's drivers take two weak biases of their own. The low side
       is one 0.15/0.13 µm hold of about 0.6 nA on every group, and the high
       side grows with the group through its length, 0.24 to 0.69 nA per unit
       at tt and at least four times the gate leakage at fast and 85 C. The
       references were sized again at tt against the replica as timed. Partly
       met: with ten copies of iref the state-0 spread is within one replica
       LSB at tt and slow, and the state-1 spread at tt only.
     - replica_timed prints the timed replica less one eighth of the array at
       codes 4, 8, 16 and 24 in both states and the spread of each state at
       tt, slow and fast, judged by the project's rows replica_spread_0 and
       replica_spread_1 (listed in signoff/pending) in
       replica/thembs_replica.toml, which CI does not run.
   * - R11
     - The low-side hold rectifies the triangle that the slices couple onto
       the state-0 replica gates, so their mean sits 74 to 188 mV above vss and
       at fast reaches weak inversion.
     - high
     - Not fixed. Any NMOS on the gate node conducts exponentially below vss
       and at most its saturated current above, so the mean settles near
       Vt ln(sinh(a)/a) for a ripple of half-amplitude a Vt, whatever the
       hold's strength. Only a smaller triangle brings it down, and the
       oscillator's swing is set by the comparator (R16).
     - osc_timing prints the state-0 gate's mean and ripple at every corner,
       judged by the project's row replica_gate_mean (listed in
       signoff/pending, in replica/thembs_replica.toml).
   * - R14
     - The timing decks' step settings had not been checked for convergence
       of the sums that the search compares.
     - medium
     - The sums were read at three step caps under gear and trap at tt. At
       0.1 ns gear sits 2.4 LSB and trap up to 0.75 LSB from 0.025 ns, and
       trap stopped on the RF MOSCAP's gate node in three runs. The timing
       decks and the calibrated bench take gear under a 0.05 ns cap, which
       moves the sums by at most 0.21 LSB when halved. That cap costs 20,000
       points per simulated µs. A chgtol of 1e-17 holds the sums within 0.07
       LSB at a 0.2 ns cap, but with 1.8 times the points, and gear at 0.07 ns
       reads 0.56 LSB off, so no cheaper setting was found (design notes, Cost
       of the calibrated run). On the plain unit at fast the compared sum
       moves by 0.75 LSB from 0.05 to 0.025 ns, which stays open
       (signoff/pending, trim_step_fast). Trap at 0.1 ns halves the points
       there, but its state-0 whole-window shortfall reads 15.1, 52.6 and
       45.0 counts at 0.1, 0.05 and 0.025 ns against gear's 34.3 at 0.05 and
       0.025 ns, so gear stays.
     - test_trim and test_calibrated check that both benches take the same
       method and cap. The runs are in the design notes (Trim bench).
   * - R15
     - Magic's netlist of the drawn core has 1,714 PSP instances where the
       schematic has 26, so a bench that holds it costs about seven times as
       much.
     - high
     - Not worked yet. The calibrated deck holds 315 PSP instances with the
       schematic core, and a point of the trim bench's reference deck costs
       about 3.6 ms on an idle machine, so the core's netlist must be reduced
       to about the schematic's count before any timing bench can hold it.
     - The calibrated bench prints points_per_us and iterations_per_point.
       Listed as open in signoff/pending (drawn_core).
   * - R16
     - The calibrated run costs 6,300 to 9,700 s of CPU, and the period's
       load-independent share of about 40 % makes the count floor need many
       oscillator periods.
     - high
     - The oscillator's Schmitt trigger now drives one small inverter, and
       five other comparators were tried (design notes). The share stays at
       33 to 40 %. The timing current rose from seven to ten copies of iref,
       which the references' periods put at 8.8 counts per LSB at slow, but
       the timed replica reads 7.8 and the trim bench 6.4 there, and a window
       long enough would end the calibration after 100 µs. The window stays
       at 12 cycles. No step setting, model build or cut of the bench's own
       parts made the product-length run three times cheaper, so the work
       was split by what each part proves. The trim bench proves the
       calibration's accuracy on converged transistor periods with the RTL's
       own decisions (R17, R20), the whole_circuit bench proves function
       through every phase with the logic's window shortened to G = 2 at the
       0.1 ns cap (R18, R19), and ``make calibrated`` records the product's
       G = 12 run at the 0.05 ns cap from a configuration of its own outside
       CI. Its cost is a record now, not a CI bar.
     - osc_timing prints fixed_share_pct, judged by the project's row
       oscillator_fixed_share, and replica_timed prints the counts per LSB
       over the logic's window, judged by oscillator_counts_per_lsb (both
       listed in signoff/pending, in replica/thembs_replica.toml). whole_circuit and the product-length run
       print cpu_s and points_per_us, and the README keeps the CPU of every
       CI bench.
   * - R17
     - The trim bench's short sample misses the state-0 period's climb over
       a whole count window, and the error is one-sided. The whole circuit at
       fast ended at code 6 with a magnitude difference of 0.094 where the
       trim bench ended at code 8 with 0.044, and at slow its window counts
       would drop a bit that the trim bench keeps.
     - high
     - Each trim run times one whole window in both states at the code it
       found and widens its reachable walk one-sided by each state's
       shortfall in counts, so the figures are the worst over the widened
       set. A product-length code outside that set keeps the corner's
       calibration rows in signoff/pending with both figures.
     - trim prints shortfall_state0_counts and shortfall_state1_counts at
       every corner and sample. ``make calibrated`` against the trim bench at
       the same revision.
   * - R18
     - A whole-circuit run with a shortened window proved nothing by its
       pattern errors alone. At G = 1 the logic never takes its start sample,
       raises cal_fault, and the state still follows fm0 with no error.
     - high
     - The whole circuit runs at G = 2, and thembs_cal refuses G < 2 at
       elaboration. The bench fails unless cal_fault stays low, the logic
       prints 12 window counts, cal_done comes exactly 27 + 12G clk cycles
       after the synchronised release, each window count is within one edge
       of the osc_clk edges in the bench's own waveform between that
       window's sample edges, and the transient reaches its end.
     - whole_circuit at tt, slow and fast (function_tt, function). The
       bench's tests on logs for each failure, and an Icarus test that G = 1
       fails elaboration.
   * - R19
     - The whole_circuit bench as sized did not fit CI beside the trim
       bench's thirteen runs.
     - high
     - Gear at the 0.1 ns cap, a short FM0 pattern with a run of zeros
       between ones, one clk cycle before it and a short tail, listed first
       so that its three runs start first. The trim bench's samples and the
       osc bench were cut to what their rows need, and the timed replica and
       the oscillator's timing run from a configuration of their own outside
       CI. The trim bench's whole windows run as two decks side by side, its
       search times the next trials ahead on idle cores, and CI starts every
       run at once with the trim bench's decks at nice 5.
     - The README's table of CPU per CI bench, and CI's wall time.
   * - R20
     - On transistor periods cal_time is a constant of the RTL, 86.25 µs at
       every corner and sample.
     - low
     - The row's figure comes from thembs_cal in Icarus on the trim bench's
       periods and says so, and the whole circuit holds its own cal_done to
       the exact cycle (R18).
     - trim prints cal_time_us from the RTL's playback. whole_circuit checks
       the cycle count.
   * - R21
     - Units drawn as the plain nmos cell were simulated with rfmode=1, the
       RF cell's model. As drawn, the best separation was 0.24.
     - high
     - Plain model, w=0.465 µm, l=0.28 µm, slices 6 % smaller, holds resized
       for its leakage.
     - drawn_branch, three corners.
