Design notes
============

These notes keep the data that sized the first cut and every design failure
met on the way, with its cause and fix. Every figure is from the schematic
(nothing is drawn yet) and names the run that made it.

Unit characterisation
---------------------

The unit is an sg13_lv_nmos MOSCAP with rfmode=1 (w=0.15 µm, l=0.2 µm, source,
drain and bulk on vss) under a 1.47 µm square cap_cmim slice of 3.48 fF. The
table comes from benches/unit_cv.sp, run with ``signoff sim signoff/thembs.toml
unit_cv`` at the five corners and, for -40 C and 85 C at the typical process,
with ngspice on a copy of the generated deck. Losses are scaled to the whole
branch (r = R_unit c_unit / 580 fF or 870 fF). The columns with the driver
attached use the base group with its driver as it stood during that run, before
the driver's last rework. With the present driver the tt run gives 2.00 Ω and
0.99 Ω.

.. list-table::
   :header-rows: 1

   * - corner
     - Cm0 / Cm1 (fF)
     - Cm1/Cm0
     - c0 / c1 (fF)
     - c1/c0
     - r0 / r1 (Ω)
     - with driver (Ω)
     - gate leakage at vdd (nA)
     - C0 over 0.2 V / 0.04 V swing
   * - tt
     - 0.738 / 1.833
     - 2.48
     - 0.643 / 1.222
     - 1.900
     - 1.85 / 0.83
     - 2.27 / 0.99
     - 0.0100
     - 1.0003 / 1.0000
   * - slow
     - 0.718 / 1.769
     - 2.46
     - 0.629 / 1.194
     - 1.897
     - 1.74 / 0.83
     - 2.17 / 1.01
     - 0.00085
     - 1.0002 / 1.0000
   * - fast
     - 0.762 / 1.903
     - 2.50
     - 0.658 / 1.250
     - 1.899
     - 2.00 / 0.87
     - 2.38 / 1.02
     - 0.0854
     - 1.0046 / 1.0001
   * - cmim_low
     - 0.738 / 1.833
     - 2.48
     - 0.631 / 1.179
     - 1.869
     - 1.82 / 0.80
     - 2.23 / 0.96
     - 0.0100
     - 1.0003 / 1.0000
   * - cmim_high
     - 0.738 / 1.833
     - 2.48
     - 0.653 / 1.259
     - 1.928
     - 1.88 / 0.85
     - 2.31 / 1.03
     - 0.0100
     - 1.0003 / 1.0000
   * - tt, -40 C
     - 0.741 / 1.853
     - 2.50
     - 0.644 / 1.230
     - 1.908
     - 1.78 / 0.80
     - 2.24 / 0.98
     - 0.0060
     - 1.0002 / 1.0000
   * - tt, 85 C
     - 0.739 / 1.817
     - 2.46
     - 0.643 / 1.215
     - 1.890
     - 1.95 / 0.86
     - 2.33 / 1.02
     - 0.0144
     - 1.0008 / 1.0000

C0 moves by -2.1 % to +2.4 % over the corners, inside the ±6 % that the budget
allows. The short channel keeps the state-0 loss low but leaves Cm1/Cm0 at 2.5,
so the slice is 4.4 times Cm0 for c1/c0 = 1.9 (the plan expected 2.2 to 3
times). Gate leakage is 0.33 nA/µm² at tt and 2.85 nA/µm² at fast, about 72 nA
for all 846 units at fast.

Array and replica
-----------------

The array is 504 units in the base group and 8, 16, 32, 64 and 128 units in the
trim groups. The replica is exactly one eighth (63 and 1 to 16 units). An rf
routing estimate of 21.8 fF centres the mean at code 16. A quick .ac of the core
alone at 915 MHz, gates held at DC (outside the benches), gave these results at
tt. Code 16 reads X0 = -300.3 Ω and X1 = -199.7 Ω, with r0 = 1.64 Ω and
r1 = 0.87 Ω. Code 0 reads -344.4 Ω and -218.3 Ω, and code 31 reads -268.2 Ω
and -185.0 Ω. One LSB is 1.73 Ω of mean reactance near code 16, and the range
is -31 to +24 Ω about it. At code 16 the mean is off by -5.4 Ω at slow,
+5.7 Ω at fast and about ±7 Ω at the cap_cmim corners, all inside the range.

With all twelve drivers attached the branch reads -293.8 Ω and -197.0 Ω with
r0 = 1.90 Ω and r1 = 1.05 Ω at tt, from a throwaway .ac of the settle bench's
circuit.

Oscillator
----------

The oscillator bench (``make osc``, run with ``signoff sim`` at each corner on
the final revision) gives these periods at code 16 with the replica drivers in
trickle. Start-up is measured on C_ref0.

.. list-table::
   :header-rows: 1

   * - corner
     - start (ns)
     - replica 0 / 1 (ns)
     - C_ref0 / C_ref1 (ns)
     - replica gate ripple (mV)
     - idle current (nA)
   * - tt
     - 27.4
     - 7.430 / 9.235
     - 7.402 / 9.233
     - 364
     - 0.92
   * - slow
     - 38.0
     - 11.80 / 15.19
     - 11.88 / 15.44
     - 481
     - 0.044
   * - fast
     - 28.4
     - 5.591 / 6.822
     - 5.471 / 6.722
     - 289
     - 53

The references should read half a replica LSB (0.29 fF, about 0.014 ns) longer
than the replica. At tt the replica is instead 0.55 fF above C_ref0 and 0.04 fF
above C_ref1. It falls below both at slow and rises further above them at fast,
because the drivers' excess capacitance does not track the MOSCAPs (design
review C2). A window of 12 clock cycles holds about 780 counts at slow and 1760
at fast, inside the logic's plausible range of 300 to 3600. The oscillator adds
about 75 fF to every load (20 fF of it the wiring estimate), which halves the
count's sensitivity to the replica.

Reflection against the code
---------------------------

The calibrated bench's .ac deck (``ac_deck`` in scripts/calibrated.py) was run
by itself at tt for fixed codes, with the whole analog top level and its
drivers in trickle. This is a sweep of the schematic, not a calibration.

.. list-table::
   :header-rows: 1

   * - code
     - separation
     - magnitude difference
     - absorbed 0 / 1
     - d (Ω)
     - a (Ω)
     - r0 / r1 (Ω)
   * - 12
     - 0.790
     - 0.030
     - 0.785 / 0.811
     - -2.34
     - 51.1
     - 2.12 / 1.14
   * - 13
     - 0.783
     - 0.006
     - 0.800 / 0.805
     - -0.66
     - 50.4
     - 2.20 / 1.17
   * - 14
     - 0.777
     - 0.018
     - 0.815 / 0.798
     - 1.07
     - 49.8
     - 2.17 / 1.16
   * - 15
     - 0.770
     - 0.042
     - 0.829 / 0.792
     - 2.71
     - 49.1
     - 2.25 / 1.20
   * - 16
     - 0.765
     - 0.068
     - 0.843 / 0.784
     - 4.53
     - 48.4
     - 1.90 / 1.05

The drivers move the mean by about +4.5 Ω at the reset code, so a
calibration at tt must end at code 12 to 15 to meet the magnitude difference,
best at 13. No calibrated run has shown where the search ends yet.

Design failures
---------------

Group loss with W and ng
   A group built as one device with W and ng scaled kept the RF model's 40 Ω of
   gate resistance and its bulk resistance per device, tens of ohms at rf. The
   groups now use the kit device's own m (passed to the model as mult), which
   divides both. Our own subcircuits still carry no m.

Unit loss through a feed resistor
   A unit's gate is about 220 kΩ at 915 MHz, so any kit resistor feeding the
   gate dominated the loss (1 MΩ read as about 50 Ω at the branch). unit_cv now
   forms the series impedance from a gate port and a slice port.

Long-channel trickle devices
   The trickle devices, long so as to carry 0.25 µA, hung their channel on the
   output through the conducting switch. Small groups saw a floor of about
   12 fF and 27 to 58 kΩ, the replica read 102 fF and 132 fF instead of 75 fF
   and 111 fF, and six drivers added 3.3 Ω to r0. The holds now sit at the
   output with short channels, a 0.25 µA PMOS copy on the high side and a
   20 nA weak-inversion NMOS on the low side.

Single wide finger
   A 60 µm single-finger PMOS carried 1.7 µA where six 10 µm fingers carried
   130 µA in the kit's model. Wide devices are folded into fingers of about
   5 µm.

Weak input inverter
   The output switches' gate capacitance coupled the output to a weak input
   inverter, whose resistance cost 40 % of the output resistance at 915 MHz.
   The input inverter is now 1 µm / 2 µm.

RF model on the driver
   With rfmode=1 on the driver's output devices the transient stopped with
   'timestep too small'. The driver keeps the plain model, which reads about
   0.15 Ω less loss at rf than the RF model.

MOSCAP model with long steps
   With 5 ns steps at the fast corner the MOSCAP model ran the gate off to
   kilovolts in one step. Benches keep the step at 2 ns or less.

Floating nodes in the driver
   At reltol = 1e-4 the settle and calibrated transients stopped with
   'timestep too small' at the base driver's edges, with the low-side hold bias
   shared by every driver and also with one bias per driver. Each tolerance
   tried (1e-4, 3e-4, 5e-4, 1e-3) failed at one corner or another while the
   driver's internal nodes floated between two off devices. With a wire
   estimate on those nodes (scaled with the group where they reach the output)
   and reltol = 3e-4 with abstol = 1e-11, settle and osc run at tt, slow and
   fast. Each driver keeps its own hold bias as in the first cut. The
   calibrated bench still sets its own reltol = 1e-3 and has not been run with
   the new setting.

Full-strength hold of the replica
   The first fix for the oscillator's triangle on the replica gates held the
   gates hard while they were timed. A driver that is a few kΩ at 50 MHz
   shorts the MOSCAP, so the oscillator saw only the slices (297 fF and 279 fF
   instead of 78 fF and 114 fF, and state 1 ran faster than state 0). The
   replica gates stay in trickle while they are timed, and the sequencer's
   boost drives them hard only in the settling cycle that is not counted.

Edge timer in every driver
   Twelve drivers of 32 devices each made the calibrated transient cost about
   300 s of CPU per µs. Only the base driver keeps its own starved edge timer
   (thembs_edge_timer), since it toggles with fm0 after the logic's clock has
   stopped. The trim and replica drivers take the edge current from the
   sequencer's boost, which is high during the settling cycle of every window,
   while the logic starts and at the hand-over.

Comparators for the oscillator
   A long-channel Schmitt trigger never switched regeneratively. Differential
   comparators at 4 to 8 µA took 1 to 2 ns per crossing at slow, which halved
   the period's sensitivity to the load, and a PMOS input pair ran out of
   headroom at 1.08 V. Switched resistor-ladder thresholds were kicked by the
   comparator and recovered too slowly. The comparator is a short-channel
   six-device Schmitt trigger.

Transmission gate in the timing path
   A transmission gate that carried the 8 µA timing current was 25 to 30 kΩ
   between 0.45 V and 0.65 V at slow, so its drop jumped at each reversal. Each
   load now has a PMOS half that only charges and an NMOS half that only
   discharges, and the comparator reads the load through a separate gate that
   carries no current.

Loads parked at vss
   Each change of sel moved the replica's top plate by about 0.5 V and kicked
   its trickle-held gate to 0.43 V. Loads that are not timed wait at a level
   near the middle of the triangle.

Replica excess over one eighth
   The drivers' output capacitance does not scale with the group below the
   kit's minimum widths, so the replica's drivers add more than one eighth of
   the array's. From the oscillator's periods at tt the replica was 2.3 fF
   (state 0) and 2.8 fF (state 1) larger than intended, which would have left
   the array about 14 fF, or 5 Ω, off after calibration. C_ref0 and C_ref1 were
   enlarged by that excess at tt. This does not track the MOSCAPs over corners,
   so the case stays open (see the design review, C2).

Oscillator time step
   The oscillator's Schmitt trigger stops the transient with 'timestep too
   small' when it first flips if the largest step is 0.2 ns or more, with or
   without extra node capacitance, a larger gmin, tighter tolerances, more
   iterations or trapezoidal integration. The benches run at 0.1 ns. A
   whole-circuit calibrated run at tt (the deck of ``make calibrated``, on the
   revision before the drivers' internal wire estimates) advanced about 1 µs of
   the calibration per 90 s of CPU once it had the machine to itself. It was
   stopped at 47 µs of its 106 µs, so no figure was read from it. A whole run
   would take about 2.5 hours against the 8 minutes planned (DR9), so the
   calibrated bench's time-out stops it in CI and its rows are listed as open.
