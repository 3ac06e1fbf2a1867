Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand and with Python against the kit's model
files, without circuit simulation, and the plan was fixed for every finding. A
second reading of the plan added cases C1 to C3. The table keeps each failing
case, its severity, the fix and the test or run that now covers it.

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
       normal hand-over.
     - The logic test cases dead_oscillator, runaway_oscillator and
       oscillator_dies_mid_search. A whole-circuit run with iref open is not
       run yet.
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
     - Every MOSCAP is instanced with rfmode=1.
     - unit_cv prints the unit's loss. calibrated prints r0_ohm and r1_ohm
       on the schematic. The extracted core is not drawn yet.
   * - DR9
     - Thirteen calibrated runs of 12 minutes leave no room in CI.
     - medium
     - At most 8 minutes of CPU per calibrated run, one kit device per group,
       and circuit faults aimed at the deck benches.
     - calibrated prints cpu_s for every run. Not met: the oscillator needs
       0.1 ns steps and the run costs about 90 s per simulated µs of
       calibration (design notes). Listed as open in signoff/pending.
   * - C1
     - Wiring on the replica's top plates counts eightfold, and nothing on the
       reference side cancels it. Each 1 fF on the replica alone reads as 8 fF
       of array, about 3 Ω.
     - high
     - Every load of the oscillator has an identical transmission gate, and
       C_ref0 and C_ref1 carry the same top-plate wire estimate as the
       replica, so the wiring cancels in the ratio. What remains after layout
       joins the offset budget.
     - The schematic core carries the equal estimates. The drawn core is not
       built yet.
   * - C2
     - The replica's small trim groups are not 1/8 copies, because gate wiring
       and the driver's own output capacitance do not scale.
     - high
     - Each array gate carries eight times the replica's gate wire estimate.
       The drivers' own output capacitance does not scale below the kit's
       minimum widths, so the references carry the replica's excess as read at
       tt. Still open over corners: the fix is to load each array gate with
       eight times the replica driver's fixed capacitance.
     - The replica-to-reference periods in the design notes. calibrated prints
       d_ohm. Listed as open in signoff/pending.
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
