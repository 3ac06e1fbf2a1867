Design notes
============

These notes keep the data that sized the first cut and every design failure
met on the way, with its cause and fix. Every figure is from the schematic
(nothing is drawn yet) and names the run that made it.

Unit characterisation
---------------------

The unit is an sg13_lv_nmos MOSCAP (w=0.465 µm, l=0.28 µm, source, drain and
bulk on vss), drawn as the kit's plain nmos cell and simulated with the plain
model, under a 1.42 by 1.425 µm cap_cmim slice of 3.26 fF. Its size gives the
capacitance that the earlier unit had under the RF model, within 1 % at every
corner, and the same shape of C–V just above vss at fast (see Design failures,
RF model on the plain cell). The table comes from benches/unit_cv.sp, run with
``signoff sim signoff/thembs.toml unit_cv`` at the five corners and with
``--at temp=-40`` and ``--at temp=85`` at tt (schematic, with its 0.05 fF gate
wire estimate). Losses are scaled to the whole branch
(r = R_unit c_unit / 580 fF or 870 fF). The columns with the driver attached
use the base group with its present driver, whose four high-side holds
add about 0.2 Ω to r1.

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
     - 0.735 / 1.835
     - 2.50
     - 0.633 / 1.195
     - 1.888
     - 0.096 / 0.134
     - 0.288 / 0.518
     - 0.066
     - 1.0003 / 1.0000
   * - slow
     - 0.719 / 1.779
     - 2.47
     - 0.622 / 1.172
     - 1.882
     - 0.094 / 0.128
     - 0.306 / 0.507
     - 0.0053
     - 1.0002 / 1.0000
   * - fast
     - 0.754 / 1.897
     - 2.52
     - 0.645 / 1.220
     - 1.891
     - 0.098 / 0.165
     - 0.273 / 0.508
     - 0.626
     - 1.0042 / 1.0001
   * - cmim_low
     - 0.735 / 1.835
     - 2.50
     - 0.620 / 1.152
     - 1.856
     - 0.094 / 0.129
     - 0.282 / 0.497
     - 0.066
     - 1.0003 / 1.0000
   * - cmim_high
     - 0.735 / 1.835
     - 2.50
     - 0.643 / 1.233
     - 1.917
     - 0.097 / 0.138
     - 0.293 / 0.536
     - 0.066
     - 1.0003 / 1.0000
   * - tt, -40 C
     - 0.737 / 1.854
     - 2.52
     - 0.634 / 1.202
     - 1.896
     - 0.096 / 0.133
     - 0.289 / 0.559
     - 0.039
     - 1.0001 / 1.0000
   * - tt, 85 C
     - 0.736 / 1.820
     - 2.47
     - 0.633 / 1.189
     - 1.877
     - 0.096 / 0.135
     - 0.290 / 0.491
     - 0.095
     - 1.0011 / 1.0000

C0 moves by -2.2 % to +2.6 % over the corners, inside the ±6 % that the budget
allows. The plain model is quasi-static and has no gate, bulk or channel
resistance, so the unit's own loss is about a tenth of an ohm at the branch
and the driver's hold sets most of what the benches see. The physical loss is
larger. A hand estimate of the inverted channel, fed from both ends
(R = L / (12 W µCox (Vgs - Vt)) with µCox about 350 µA/V² and 0.8 V of
overdrive, about 180 Ω a unit), adds about 0.25 Ω to r1, well inside the
budget of 3 Ω a state. The depletion state's substrate loss has no estimate,
and no simulated figure contains either. Gate leakage is 0.51 nA/µm² at tt
and 4.8 nA/µm² at fast, about 0.53 µA for all 846 units at fast.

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

The oscillator steers its timing current rather than switching it. The PMOS
source and the NMOS sink always conduct, either into the selected load or into
a dump diode near the middle of the triangle, so their drains barely move at a
reversal and no charge is dumped into the load. The split load gates, the sense
gates and the Schmitt trigger are half the first cut's size, and the load
wiring estimate is 5 fF for an oscillator placed beside the core. The current
is 10 µA (ten copies of iref), raised from seven copies once the replica's
holds were scaled (see Count window). The Schmitt trigger drives a single inverter of
0.6 µm and 0.3 µm, which drives the current switches. Two kit inverters hung on
compare before, and they loaded it with about 4 fF, so its output took about
1 ns to cross at tt while its drain swing kicked sense back through the sense
gate against the flip.

The oscillator's timing deck (benches/osc_timing.sp, outside CI) also prints
the period's load-independent share. A straight line
through the C_ref0 and C_ref1 periods against their capacitance (72.86 and
108.65 fF of cap_cmim plus the 2 fF core wiring estimate each) has an intercept
that holds the oscillator's own capacitance and the comparator's delay, and
``fixed_share_pct`` is that intercept over the C_ref0 period. ``swing_mv`` is
the replica's peak-to-peak while it is timed in state 0, overshoot included.
The comparator's thresholds are read on the C_ref1 ramp, as the level of sense
where compare has moved a tenth of the supply, so they include the Schmitt
trigger's own delay on that ramp. On a ramp of 1 µs from vss to vdd the same
trigger alone switches at 771 and 489 mV at tt (282 mV), 746 and 379 mV at slow
(367 mV) and 820 and 575 mV at fast (245 mV). ``rep_gate_low_mv`` is the
state-0 replica gate's mean over the last 100 ns of its window and
``rep_gate_ripple_mv`` its peak-to-peak over the 25 timed cycles (state 1 in
``rep_gate_ripple1_mv``). The sign-off run on 99e0ad2 (clean-clone CI,
schematic, one thread, eight jobs at a time, ten copies of iref and the
replica's own holds) reads as below. Counts per LSB are as defined below, from
one step of 25 cycles at code 16, and they are noisy (see Count window for the
figures that the window is judged on).

.. list-table::
   :header-rows: 1

   * - corner
     - start (ns)
     - C_ref0 / C_ref1 (ns)
     - fixed share (%)
     - counts per LSB
     - swing (mV)
     - thresholds (mV)
     - gate mean / ripple, state 0 (mV)
   * - tt
     - 33.9
     - 7.09 / 9.14
     - 39.6
     - 20.3
     - 500
     - 809 / 427
     - 38 / 438
   * - slow
     - 46.4
     - 10.60 / 13.98
     - 33.4
     - 10.8
     - 688
     - 829 / 267
     - 138 / 592
   * - fast
     - 26.9
     - 5.37 / 6.92
     - 39.9
     - 24.2
     - 380
     - 835 / 546
     - 25 / 319

At seven copies of iref with the array's holds on the replica the same bench
read a fixed share of 38.2, 32.7 and 37.6 %, C_ref0 periods of 9.26, 14.08 and
7.09 ns and a swing of 442, 628 and 340 mV at tt, slow and fast. The larger
current shortens the period by about a quarter, but the comparator's delay
per reversal does not shrink with it, so the share grew by up to 2.3 points.
Against c68f996 the seven-copy circuit had cut the C_ref0 period by 15 % at tt
and fast and 8 % at slow, the state-0 gate ripple by 14, 8 and 13 % and the
fixed share by 2.6, 2.4 and 4.1 points (40.8, 35.1 and 41.7 % there).

At the crossings (``signoff sim crossings/thembs_crossings.toml osc``,
schematic) the oscillator starts and runs at ss, 1.32 V, -40 C (start 32.0 ns,
C_ref0 10.79 ns, fixed share 34.7 %, 8.68 counts per LSB, swing 557 mV) and at
ff, 1.08 V, 85 C (24.5 ns, 7.86 ns, 40.0 %, 14.8, 348 mV).

On c68f996, with kit inverters on compare, the same deck gave
these periods, each averaged over 25 cycles from 400 ns into its window. The
replica is at code 16 and its drivers are in trickle. Counts per LSB are the
change of the both-edge count over a 12-cycle window, summed over both states,
from code 16 to code 17.

.. list-table::
   :header-rows: 1

   * - corner
     - start (ns)
     - replica 0 / 1 (ns)
     - C_ref0 / C_ref1 (ns)
     - counts per LSB
     - replica gate ripple (mV)
     - idle current (nA)
   * - tt
     - 30.2
     - 11.06 / 14.14
     - 10.86 / 14.11
     - 11.5
     - 442
     - 4.0
   * - slow
     - 38.3
     - 15.38 / 20.02
     - 15.30 / 20.30
     - 9.7
     - 579
     - 0.05
   * - fast
     - 25.2
     - 8.76 / 11.02
     - 8.35 / 10.80
     - 14.2
     - 333
     - 185

The counts per LSB meet the floor of 8.5 at every corner. With the PMOS
feedback at half its input device's width the same deck read 10.5, 8.3 and
13.6, and slow missed. Earlier revisions, at the default trtol, read
10.6 / 8.7 / 10.2, 11.9 / 8.6 / 18.6 (6 µA, 10-cycle averages) and
12.4 / 7.4 / 17.4 (7 µA with a Schmitt trigger of twice the size). More
current does not help. At slow, 8 and 9 µA read 7.7 and 8.2 counts per LSB,
because the replica's LSB step in period shrank faster than the period. The
state-0 windows are the noisy ones, because the trickle-held replica gate in
state 0 rides the oscillator's triangle (design review C3) and its average
level drifts after each boost.

From the two references at tt (before the feedback change) the period is
0.076 to 0.092 ns per fF plus about 3.6 to 4 ns that does not scale with the
load, mostly the comparator's delay on a slow ramp.

The fixed share is still far above the 20 % that the plan asks for. A trimmed
copy of the deck (bias, oscillator and the two references, 15 cycles each)
splits it. Each reference's period over its swing gives the oscillator's own
capacitance and an effective delay per reversal: about 18 to 21 fF and 0.3 to
0.5 ns on c68f996's circuit, and about 18 fF and 0.43 ns at tt with the
present output at twelve copies of iref. Taking the 5 fF load wiring estimate off moved the first by
4.8 fF, which checks the method. Halving the Schmitt trigger's input devices,
narrowing the load gates and current switches to 0.3 µm or the sense gates to
0.15 µm each took off only about 1.6 fF, because the capacitance is spread over
the sense node, the charge and discharge nodes and the gates. Even with all of
them the share stays above 30 %. What is left needs a comparator that flips in
about 0.1 ns on a ramp of 50 to 100 mV/ns at slow, which none of the
comparators tried does (see Design failures).

The 1 µA NMOS diode of the sink mirror (W/L = 2) sits at 0.31 V in weak
inversion, and the sink's drain-induced barrier lowering gives it about 13.5 µA
against the source's 6.7 µA at tt on the trimmed deck. A mirror of 0.3 µm by
1 µm makes them equal but did not lower the fixed share, so the mirror is
unchanged.

At code 16 the replica's count sum is 22 counts below the references' at tt
(1.9 LSB more capacitance, as intended, see below), 4 counts above at slow and
89 counts below at fast. The fast figure puts the search about 8 LSB low.
It is the replica's drivers and its state-0 gate not tracking the array over
corners (design review C2 and C3), and it stays open for the corner work.

Reflection against the code
---------------------------

The calibrated bench's .ac deck (``ac_deck`` in scripts/calibrated.py) was run
by itself at tt for fixed codes, with the whole analog top level and its
drivers in trickle, on the revision with shared driver inputs. This is a sweep
of the schematic, not a calibration.

.. list-table::
   :header-rows: 1

   * - code
     - separation
     - magnitude difference
     - absorbed 0 / 1
     - d (Ω)
     - a (Ω)
     - r0 / r1 (Ω)
   * - 11
     - 0.795
     - 0.055
     - 0.769 / 0.819
     - -4.21
     - 51.8
     - 2.25 / 1.19
   * - 12
     - 0.790
     - 0.030
     - 0.785 / 0.811
     - -2.34
     - 51.1
     - 2.11 / 1.13
   * - 13
     - 0.783
     - 0.006
     - 0.800 / 0.805
     - -0.66
     - 50.4
     - 2.19 / 1.17
   * - 14
     - 0.777
     - 0.018
     - 0.815 / 0.798
     - 1.07
     - 49.8
     - 2.16 / 1.16
   * - 15
     - 0.770
     - 0.042
     - 0.829 / 0.792
     - 2.71
     - 49.1
     - 2.24 / 1.19
   * - 16
     - 0.765
     - 0.068
     - 0.843 / 0.784
     - 4.53
     - 48.4
     - 1.89 / 1.04

The drivers move the mean by about +4.5 Ω at the reset code, so the array is
centred at code 13.4 at tt. C_ref0 and C_ref1 were resized to the replica's
periods at code 13.9 (the centre plus half an LSB), 1.31 fF smaller each
(71.17 fF and 108.20 fF), so that the search ends at code 13 or 14.

With the replica's own holds the timed replica moved, so the pair was sized
again at tt. The model bench's sweep of the same .ac deck puts the array's
centre at code 13.36 at tt (``centre_code``, ``signoff sim ... model``,
schematic). The timed replica bench on the replica holds (tt, seven copies of
iref, schematic) reads 71.68 and 76.10 fF in state 0 and 107.36 and 111.81 fF
in state 1 at codes 8 and 16, on the straight line through the two
references. Half an LSB above the centre, at code 13.86, that is 74.92 and
110.62 fF, so C_ref0 grew from 71.24 to 72.86 fF of cap_cmim and C_ref1 from
108.11 to 108.65 fF (plus the 2 fF wire estimate each), as squares of 4.875
and 5.965 µm in the core's schematic and its layout script. The timed replica
bench now prints the same interpolation at every corner (``centre_code``,
``ref0_centred_ff`` and ``ref1_centred_ff``), so the pair can be checked against
the replica as timed.

Count window
------------

The two-flop synchronisers delay each sample by one clk cycle. The first cut
took its window samples at cycle 1 and at the next window's cycle 0, so each
window counted the boost cycle and missed its own last cycle, and a replica
window read low by about 131 counts. The samples are now read at cycle 2 and
at the next window's (or the decision's) cycle 1, so a window counts cycles 1
to G exactly. The state-1 count joins the sum in the decision cycle itself,
so a step still takes 2 × (1 + G) + 2 cycles. The test's oscillator that stops
while boost is high reads the same 12 window counts and code as one that keeps
running; the first cut's logic fails both cases (code 5 instead of 17).

The window stays at G = 12 clk cycles. The whole sequence takes 27 + 12 G
cycles, so the calibration ends 86.25 µs after reset release in the Icarus
test (``make logic``). The plausible counts scale with G, 25 to 350 edges per
clk cycle (COUNT_MIN = 300 and COUNT_MAX = 4,200 at G = 12), which accepts
periods of 2.86 to 40 ns against the 5.3 ns of the fastest load at fast and
about 15 ns of the largest at slow. A change of G is one parameter in the RTL
and one constant in scripts/trim_search.py, whose tests check that the two
agree. The benches, the period tables and the calibrated bench's pattern start
follow from them.

The plan was a window of eight cycles, which would end calibration at 62.25 µs
and cut the calibrated run by about a third. It needs a fixed share of the
period near 20 %, which the oscillator does not reach (see Oscillator). Once
the replica's holds were scaled (see Replica holds), the replica's timed LSB
step fell from about 0.85 to 0.55 fF per state, and with it the counts per
LSB. Counts per LSB go as G (T - a)/T² for a period T with a load-independent
part a. From the references' periods at slow (trimmed osc deck, schematic,
0.55 fF per state and LSB), seven copies of iref give 4.4 counts per LSB at
G = 8 and 6.7 at G = 12, ten copies 5.9 and 8.8, twelve copies 6.7 and 10.1,
and fourteen copies 7.4 and 11.0. The two larger currents would allow G = 11
or G = 10, but each flip of the comparator costs ngspice time points, and the
trim bench's reference deck took 105,305 points for 3.9 µs at twelve copies
against 67,058 at seven. Ten copies and G = 12 were chosen on that estimate.

The estimate from the references alone was too kind. The replica's timed LSB
is not the references' slope, and the search's codes are not 16 and 17. On
99e0ad2 (clean-clone CI, schematic) the counts per LSB read as follows.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - slow
     - fast
   * - timed replica, least over the spans between codes 4, 8, 16 and 24
     - 10.96
     - 7.78
     - 13.67
   * - trim bench, spans between the codes its search timed
     - 7.6
     - 6.4
     - 12.3
   * - timed replica, gear at 0.05 ns (f02438d)
     - 11.60
     - 7.77
     - 14.76
   * - trim bench, gear at 0.05 ns (96bc682, by hand)
     - 10.0
     - 4.3
     - 11.4

The first two rows are trap at the 0.1 ns cap. Slow misses the floor of 8.5
on both benches under either setting. Counts per LSB scale with G, so the trim
bench's 6.4 needs G = 16 and the timed replica's 7.78 needs G = 14.
The calibration takes 27 + 12 G cycles of 500 ns, 97.5 µs at G = 14 and
109.5 µs at G = 16, against the specification's 100 µs, so the window alone
cannot reach the floor at slow inside the calibration time. It needs a
smaller fixed share of the period (see Oscillator), and the counts per LSB
stay in signoff/pending with the fixed share. The window stays at G = 12.

Trim bench
----------

The trim bench (scripts/trim.py) runs the logic's search on transistor periods.
Its timing decks hold the analog top level less the array's drivers, whose
gates are tied to vss through 1 kΩ. Dropping those drivers moved a count by at
most 0.1 and saved a third of the CPU. Each replica window is a 200 ns boost
and a 1 µs count, and the rest of the logic's 6 µs window is taken at the
period of the last 0.25 µs. Against a fully simulated window at code 13 this
reads 0.67 counts high in state 0 and 0.23 in state 1 (schematic, tt, an
earlier oscillator revision). The search (scripts/trim_search.py) then gives
the nominal code and every code that one count per window can reach, and the
calibrated bench's .ac deck is run at each of them. A run costs about 39 s of
CPU per simulated µs and 5 to 9 decks, 9 to 15 minutes in all.

At ten copies of iref the oscillator flips more often, and the timing decks
took 27,500 time points per simulated µs under gear at trtol 1, so in a
sign-off run on a loaded machine (7537685, eight samples at once) seven of the
eight mismatch samples ran past the bench's 30 minutes, at 365 to 553 s of CPU
a deck. The timing decks and the calibrated bench now take the trapezoidal
rule at trtol and xtrtol 7 (``TIMING_OPTIONS`` in scripts/analog_bench.py).
On sample 1's code 12 deck that took 40,800 points and 213 s against 68,712
points and 365 s, and read the periods 0.5 % longer (6.600 and 8.483 ns
against 6.567 and 8.447 ns), in line with design review R14, where gear at
the 0.1 ns cap reads short. Both the references and the replica move alike,
so the sums that the search compares shift together. The convergence check
that R14 asks for, at half the step cap, has not been run.

The trapezoidal rule is not robust on these decks. In the sign-off run on
99e0ad2 the timing decks of mismatch samples 1 and 8 stopped with 'timestep
too small' at code 8 and code 10, and the calibrated bench at tt on 2db8dd2
stopped the same way at 36.3 µs. Each time the node is a MOSCAP's internal
gate node (#GP) in the kit's RF model, a stiff node on which the trapezoidal
rule rings from step to step. On sample 1's code 8 deck, run by hand, the
default setting stopped at 0.13 µs, xmu = 0.45 at 1.30 µs and xmu = 0.49 ran
through, so damping is no cure either. Gear at trtol 7 ran the same deck
through in 39,647 points and 258 s of CPU, with periods 1.5 % shorter than
trap at xmu = 0.49 (6.383 and 8.245 ns against 6.480 and 8.381 ns).

The timing decks and the calibrated bench now take gear at trtol and xtrtol 7
under a 0.05 ns step cap (``TIMING_OPTIONS`` and ``TIMING_STEP`` in
scripts/analog_bench.py). The choice comes from the convergence check of
design review R14. The reference deck and the code 13 deck of the trim bench
at tt (nominal, 2db8dd2, schematic) were run by hand at three step caps under
each method. The table gives the count sums that the search compares, the
replica's both-state sum at code 13 and at code 16 less the references' sum,
over the logic's 12-cycle window, with one LSB about 11 counts there.

.. list-table::
   :header-rows: 1

   * - method, step cap
     - code 13 less references (counts)
     - code 16 less references (counts)
     - points, references / code 13
     - CPU, references / code 13 (s)
   * - trap, 0.1 ns
     - +7.7
     - -26.7
     - 54,203 / 38,952
     - 331 / 235
   * - trap, 0.05 ns
     - +12.0
     - -20.8
     - 83,248 / 54,673
     - 335 / 238
   * - trap, 0.025 ns
     - +13.2
     - -18.5
     - 156,546 / 100,332
     - 718 / 484
   * - gear, 0.1 ns
     - -11.3
     - -46.0
     - 57,187 / 37,368
     - 335 / 227
   * - gear, 0.05 ns
     - +13.0
     - -19.0
     - 88,657 / 56,797
     - 433 / 300
   * - gear, 0.025 ns
     - +15.3
     - -19.6
     - 161,236 / 103,098
     - 752 / 529

At the 0.1 ns cap gear sits 2.4 LSB and trap 0.5 to 0.75 LSB from the sums
at the finest cap, so neither meets the quarter LSB that R14 asks. From 0.05 to
0.025 ns gear moves by 2.3 and 0.6 counts (0.21 and 0.06 LSB) and trap by 1.3
and 2.3 counts. At code 14, where the search now ends at tt, gear reads +6.4
counts at 0.05 ns and +5.4 at 0.025 ns (0.08 LSB). Gear at 0.05 ns also ran sample 1's code 8 deck through
(57,645 points, 329 s), and it does not ring on the RF gate node, so it is the
setting. Its decks take about 1.5 times the points of trap at 0.1 ns. The
CPU figures come from a machine running up to eight such decks at once.

On the plain unit at fast the same check moves further. At code 13 the
search's deck read 17.2 and 18.2 counts fewer in states 0 and 1 at a 0.025 ns
cap than at 0.05 ns, and the references over their first 0.3 µs read 27.8 and
18.2 fewer, so the compared sum rose by 10.6 counts, about 0.75 LSB at 14
counts per LSB (schematic, by hand; 0.05 ns on 191b9e2, 0.025 ns on 0ada68a,
whose decks leave the array out). At fast the bench's code may therefore sit
up to one LSB below the converged one. A 0.025 ns cap doubles every timing
deck's points, which CI cannot hold, so this stays in signoff/pending
(trim_step_fast).

The trapezoidal rule was tried again on the plain unit, whose model has no
internal gate node to ring on, to halve the points. Each figure below is one
deck run by hand on 7aca005's circuit (schematic, up to eight decks on the
machine at once). The references' deck times ref0, ref1 and then the
code in both states with 0.5 µs samples, and its compared sum is the two
replica counts less the two references' counts. The whole-window decks are
the bench's with 3 µs in state 1, at fast, code 13, each shortfall against a
code deck at the same setting.

.. list-table:: Compared sum of the references' deck (counts)
   :header-rows: 1

   * - method, step cap
     - tt, code 16
     - slow, code 20
     - fast, code 13
     - CPU at fast (s)
   * - gear, 0.1 ns
     -
     -
     - -3.22
     - 378
   * - gear, 0.05 ns (the bench)
     - 11.79
     - 1.60
     - -0.73
     - 496
   * - gear, 0.025 ns
     - 12.39
     -
     - 5.99
     - 738
   * - trap, 0.1 ns
     - 18.12
     - 2.52
     - 4.91
     - 294
   * - trap, 0.05 ns
     -
     -
     - 1.34
     - 421
   * - trap, 0.025 ns
     - 12.92
     -
     - 4.35
     - 684

.. list-table:: Whole-window shortfall at fast, code 13 (counts)
   :header-rows: 1

   * - method, step cap
     - state 0
     - state 1
     - CPU of the two whole decks (s)
   * - gear, 0.05 ns (the bench)
     - 34.31
     - 4.52
     - 1,746
   * - gear, 0.025 ns
     - 34.27
     - 5.36
     - 2,431
   * - trap, 0.1 ns
     - 15.12
     - 0.59
     - 1,059
   * - trap, 0.05 ns
     - 52.62
     - 4.52
     - 1,312
   * - trap, 0.025 ns
     - 44.95
     -
     - 1,520 (state 0 alone)

Trap at 0.1 ns reads every count as gear does at 0.05 ns (ref0 2218.7 against
2218.4 at fast) with half the points, and its compared sums sit within 6
counts of those at 0.025 ns, as gear's do. But its whole windows are erratic.
The state-0 shortfall reads 15.1, 52.6 and 45.0 counts at 0.1, 0.05 and
0.025 ns, where gear reads 34.3 at both of its caps. The trapezoidal rule does
not damp a step-to-step ripple, and the state-0 replica gates rectify any
ripple into drift, which would explain the spread. The gate waveforms were
not examined. The timing decks keep gear at 0.05 ns. Its state-0 shortfall
does not move from 0.05 to 0.025 ns, but trap at 0.025 ns still reads 10.7
counts more, so the shortfall at fast is not settled between the two methods
and may be larger than the bench's. A 0.2 ns cap under trap stopped at 466 ns
with 'timestep too small' on vdd.

With that setting the trim bench (``signoff sim signoff/thembs.toml trim
--corner NAME --samples 0`` on 96bc682, schematic, with its minutes raised in a
scratch copy of the configuration, four to six runs on the machine) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - array's centre
     - code found (reachable)
     - magnitude difference, worst
     - d (Ω)
     - separation
     - absorbed 0 / 1
     - counts per LSB, visited spans
     - CPU (s)
   * - tt
     - 13.36
     - 14 (14)
     - 0.018
     - +1.06
     - 0.777
     - 0.814 / 0.798
     - 10.0
     - 1,676
   * - slow
     - 16.33
     - 18 (18, 19)
     - 0.042
     - +2.74
     - 0.762
     - 0.821 / 0.798
     - 4.3
     - 1,931
   * - fast
     - 9.95
     - 9 (9)
     - 0.020
     - -1.70
     - 0.793
     - 0.786 / 0.804
     - 11.4
     - 1,810

Against trap at 0.1 ns the search ends one code higher at every corner (13,
17 and 8 before), which is the replica's sum rising against the references'
as the step converges. Fast gains most (0.044 to 0.020), slow loses margin
(0.018 to 0.042), and tt still ends within an LSB of the centre. The slow
figure of 4.3 counts per LSB is the span from code 18 to 19. The bench's
time-out in the configuration is now 60 minutes.

On this revision (replica holds, references sized again, ten copies of iref,
G = 12, trap in the timing decks) the trim bench gives these figures
(``signoff sim signoff/thembs.toml trim --corner NAME --samples 0`` on
99e0ad2, schematic, while a sign-off run used the other cores). The centre is
the code at which the array's own mean offset crosses zero, from the model
bench's sweep of the calibrated bench's .ac deck at codes 0 to 31 in steps of
four (``centre_code``, sign-off run on 7537685, which has the same circuit).

.. list-table::
   :header-rows: 1

   * - corner
     - array's centre
     - code found (reachable)
     - magnitude difference, worst
     - d (Ω)
     - separation
     - absorbed 0 / 1
     - counts per LSB, visited spans
     - CPU (s)
   * - tt
     - 13.36
     - 13 (13, 14)
     - 0.018
     - +1.06
     - 0.777
     - 0.800 / 0.798
     - 7.6
     - 1,163
   * - slow
     - 16.33
     - 17 (17)
     - 0.018
     - +1.08
     - 0.768
     - 0.821 / 0.805
     - 6.4
     - 1,118
   * - fast
     - 9.95
     - 8 (8)
     - 0.044
     - -3.44
     - 0.800
     - 0.770 / 0.811
     - 12.3
     - 958

Before the replica holds the search ended at code 12 at tt and code 4 at fast
(magnitude difference 0.142). The search now lands within an LSB of the
array's centre at tt and slow. At fast it ends two codes low, which is the
state-0 replica reading about 1.5 fF more when timed than at tt (design review
R11, see Replica holds), and the magnitude difference meets 0.05 there with
little margin. The counts per LSB over the spans between the codes the search
timed fall short of 8.5 at tt and slow, although the search's reachable codes
stay at one or two.
The three corner rows are from the revision with the Schmitt trigger's PMOS
feedback at the kit's minimum, and the other rows from earlier ones.

.. list-table::
   :header-rows: 1

   * - run (schematic)
     - code
     - magnitude difference
     - d (Ω)
     - absorbed 0 / 1
     - counts per LSB
     - CPU (s)
   * - tt, ``signoff sim ... trim --corner tt``
     - 12
     - 0.030
     - -2.34
     - 0.785 / 0.811
     - 12.1
     - 937
   * - slow, ``signoff sim ... trim --corner slow``
     - 16
     - 0.005
     - -0.54
     - 0.807 / 0.811
     - 8.6
     - 1153
   * - fast, ``signoff sim ... trim --corner fast``
     - 4
     - 0.142
     - -10.96
     - 0.704 / 0.832
     - 14.3
     - 1245
   * - mismatch seed 1, base group as one instance
     - 10
     - 0.100
     - -7.48
     - 0.743 / 0.834
     - 12.8
     - 548
   * - mismatch seed 1, base group and replica split into eight
     - 12
     - 0.037
     - -2.89
     - 0.781 / 0.815
     - 12.8
     - 657
   * - cmim_low
     - 0
     - 0.408
     - -32.5
     - 0.549 / 0.931
     - 11.1
     - 653

With the core's slices in the pieces of the drawn core, its wire estimates in
the top level and the .ac deck without KLU, the trim bench (``signoff sim ...
trim`` at each corner, schematic) gives the same codes and figures as the
three corner rows to three digits, at 1,297, 1,281 and 1,375 s of CPU for tt,
slow and fast while other jobs ran.

The two mismatch runs were made by hand with signoff's header for sample 1,
because ``signoff sim`` takes no single sample. The split run's .ac failed its
operating point at reltol = 1e-3 and was repeated at 3e-4, and every bench now
runs at the configuration's 3e-4. At 1e-3 one timing window had also settled
to a wrong period (cmim_high, code 26, state 1, 19.2 ns against 24.5 ns).

The sign-off run (``signoff run signoff/thembs.toml``, schematic) ran the
eight mismatch samples with the split base group. They ended at codes 12 to 14
with magnitude differences of 0.013 to 0.040 and d of -3.1 to +1.1 Ω. With the
fallback reference in thembs_bias (which shifts every later device's draw) and
the timing decks at trtol = 1, the next sign-off run gave codes 9 to 13 and
0.015 to 0.107, four of eight above 0.05 with d of -4.5 to -8.1 Ω, so the
mismatch row is missed and the replica's match to the array holds for some
draws only. The counts between the final code and its neighbour
range from 5.2 to 13.8. At cmim_high the search ends at code 24 (d = +23.1 Ω)
and at cmim_low at code 0 (d = -32.5 Ω).

The sign-off run on fc76a4f (clean-clone CI, 59.6 minutes in all with eight
jobs at a time) gave codes 10 to 14 and 0.014 to 0.107 over seven samples, two
above 0.05, at 1,170 to 1,440 s of CPU each. Sample 3 did not finish within the
bench's 30 minutes and gave no value. At cmim_high the search ended at code 22
(d = +23.1 Ω) and at cmim_low at code 0 (d = -32.5 Ω).

The sign-off run on f02438d (clean-clone CI, gear at the 0.05 ns cap, eight
jobs at a time) ran all eight samples to their end, at 1,557 to 1,610 s of CPU
each. They end at codes 10 to 16 with magnitude differences of 0.003 to 0.079,
and two miss: sample 4 at code 16 (0.055, d = +3.6 Ω) and sample 8 at code 10
(0.079, d = -6.0 Ω). Sample 8's search reads only 0.54 counts per LSB over a
span it timed, so its replica barely steps there under that draw. At
cmim_high the search ends at code 24 (d = +23.1 Ω) and at cmim_low at code 2
(d = -28.4 Ω).

At tt the search ends at code 12, one to two codes below the array's centre at
13.4. The replica's count sum does not step evenly with the code (3.75 to 12.5
counts per LSB between neighbouring codes), because its trickle-held gates
drift by up to 0.1 V in the first microsecond after each boost and move the
period by about 1 % (design review C3).

At the cap_cmim corners the search moves the wrong way. The references are
plain cap_cmim and move by 6 to 7 % in counts, while the replica, a slice in
series with a MOSCAP, moves by about 2 %. At cmim_low the search goes to code 0
(d = -32.5 Ω), although code 16 reads d = -2.75 Ω there. At cmim_high (an
earlier oscillator revision) it went to code 24 where the array's centre is
near code 10. These corners are printed only, but the reference needs a
MOSCAP share of its own before they can be met.

Mismatch representation
-----------------------

The kit draws dW and dL once per instance and does not scale them with m, so
the 504-unit base group under one instance took one full draw. One mismatch
sample (seed 1, tt) was run with the base group and its replica each as one
instance and as eight instances, every other device keeping its draw (the
reference periods agree within 0.05 counts). The single instance gives code 10
and d = -7.5 Ω, the split gives code 12 and d = -2.9 Ω, at about 20 % more CPU
in the trim bench. The core now uses the split, which is closer to the
physical spread of 504 units. This is one sample only.

Replica against the array over corners
--------------------------------------

The replica_match bench (``signoff sim ... replica_match`` at each corner,
schematic, this revision) holds the core with all twelve drivers in trickle at
code 16 and compares the array's capacitance at rf with eight times the
replica's, small signal at 915 MHz, with the wiring estimates on both sides.

.. list-table::
   :header-rows: 1

   * - corner
     - array, state 0 / 1 (fF)
     - eight replicas less the array, state 0 / 1 (fF)
   * - tt
     - 591.4 / 882.3
     - +15.8 / +15.7
   * - slow
     - 579.7 / 863.6
     - +16.1 / +16.0
   * - fast
     - 604.9 / 902.0
     - +15.3 / +15.5

The excess is the replica drivers' fixed capacitance (about 1.1 fF on each of
its six gates, against 1.1 to 15 fF on the array's, from a deck of the drivers
alone run by hand at each corner) less the difference of the top-plate
estimates (eight times 2 fF against 21.8 fF). It moves by 0.8 fF over the
corners, about 0.3 Ω of mean, so the references sized at tt carry it at slow
and fast as well. The drivers' capacitance is therefore not what sends the
search 7 LSB low at fast.

The timed replica reads differently from its small-signal capacitance. Taking
the osc bench's periods of C_ref0 and C_ref1 (73.2 and 110.2 fF with their
wire estimates) as two points of a straight line, the replica's periods at code
16 give the capacitance that the oscillator sees (osc bench on 7613524's
circuit, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - timed less small signal, state 0 / 1 (fF)
     - state-0 gate, mean level (mV)
     - gate ripple, state 0 (mV)
   * - tt
     - -0.46 / -1.78
     - 117
     - 442
   * - slow
     - -0.84 / -1.91
     - 188
     - 579
   * - fast
     - +1.75 / -1.20
     - 74
     - 333

The trickle-held state-0 gate does not sit at vss while it is timed. It rides
the triangle with its mean 74 to 188 mV above vss, and at fast, where the
threshold is lowest, its peaks reach into weak inversion. The state-0 replica
then reads 2.2 fF more than at tt, relative to its small-signal value, which
is about 18 fF of array in state 0, or 3 of the 7 LSB that fast loses. The rest
is not traced yet. The osc bench times 25 cycles from 400 ns into a window,
while the logic counts from the end of the boost over 6 µs, during which the
gate's mean drifts (design review C3). Design review C2 stays open as the
architecture states it: the array's gates do not carry eight times the replica
drivers' fixed capacitance, and the references still carry the excess as read
at tt. Loading each array gate with a cap_cmim and one MOSCAP unit would do it
(about 2.3 fF on the base and 5.9 to 6.9 fF on the trim gates, fitted at tt in
both states), but it moves the array's centre and is left for the resizing
against the extracted wiring.

Replica holds
-------------

The replica's drivers no longer take the array's rail holds. The oscillator
times the replica at 70 to 120 MHz, where a 20 nA low-side hold (about
1.3 MΩ) or a 0.25 µA high-side hold (about 0.1 MΩ) is comparable with a
small group's MOSCAP (2.5 MΩ in state 0 for one unit at 80 MHz), so the
timed replica read more than one eighth of the array (design review R10).
thembs_bias now makes two weak replica biases. phold_replica is a diode of
eight 0.15/3 µm PMOS devices fed by a copy of nlow, and nlow_replica is a
0.15/0.13 µm NMOS diode fed by one 0.15/16 µm PMOS on phold_replica. Every
replica driver takes its low-side hold from nlow_replica at the array's
geometry, and its high-side hold from phold_replica with a length that grows
as the group shrinks (16 µm for one unit down to 1 µm for sixteen, and two
1 µm devices for the base). We scale by length and not by m, so the hold's
drain capacitance is the same on every group. The NMOS cannot be scaled the
same way. Its weak-inversion current barely falls with length (5.7, 4.7, 3.5
and 2.4 nA at 2, 4, 8 and 16 µm at tt), so the low side is one fixed weak
device on every group (see Design failures, One replica low-side hold on
every group).

A throwaway operating-point deck of the bias with each hold device at 0.1 V
from its rail gives these currents (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - low side, every group (nA)
     - high side, one unit at 16 µm (nA)
     - high side, sixteen units at 1 µm (nA)
     - high side, base (nA)
     - added bias current (nA)
   * - tt
     - 0.59
     - 0.69
     - 7.5
     - 15.0
     - 27.6
   * - slow
     - 0.29
     - 0.41
     - 3.8
     - 7.6
     - 15.8
   * - fast
     - 1.15
     - 1.01
     - 12.3
     - 24.7
     - 42.8

The high side gives 0.24 to 0.69 nA per unit at tt and at least 0.39 nA per
unit at fast, where the plain unit leaks 0.63 nA at 1.32 V and 85 C, so a
state-1 replica gate sags at fast while it is timed (by 60 mV on the base
over a whole window at code 13, schematic). Each replica hold is
well under one eighth of its array group's (2.5 nA low, 31 nA high at tt).

The timed replica bench (``signoff sim signoff/thembs.toml replica_timed``)
times the replica at codes 4, 8, 16 and 24 in both states with the trim
bench's own timing decks, reads its capacitance off the straight line
through the two references' periods against their small-signal capacitance,
and subtracts one eighth of the array's capacitance at 915 MHz from an .ac of
the whole analog top level with every driver in trickle. It also prints the
replica's own small-signal capacitance, taken in the same .ac with the
oscillator removed. The spread is the largest less the smallest over the four
codes in one state. The target is one replica LSB, 0.54 fF.

.. list-table::
   :header-rows: 1

   * - circuit, corner
     - timed less one eighth, state 0 (fF)
     - timed less one eighth, state 1 (fF)
     - spread, state 0 / 1 (fF)
     - cpu (s)
   * - array's holds, tt
     - 2.14, 1.90, 1.74, 1.16
     - 0.97, 0.63, 0.21, -0.45
     - 0.99 / 1.42
     - 919
   * - replica holds, tt
     - 2.19, 2.34, 2.15, 2.00
     - 2.16, 1.67, 1.50, 1.19
     - 0.35 / 0.97
     - 912
   * - replica holds, slow
     - 1.82, 1.76, 1.70, 1.45
     - 1.61, 1.41, 1.23, 0.96
     - 0.37 / 0.65
     - 986
   * - replica holds, fast
     - 3.60, 3.53, 3.12, 3.14
     - 2.52, 2.31, 1.95, 1.32
     - 0.48 / 1.20
     - 990
   * - replica low side on nlow (20 nA), tt
     - 2.66, 2.55, 2.32, 2.14
     - 1.73, 1.51, 1.28, 0.95
     - 0.53 / 0.78
     - 986
   * - replica high side on pbias (0.25 µA), tt
     - 1.97, 1.58, 1.54, 0.97
     - 1.10, 0.77, 0.40, -0.32
     - 1.00 / 1.41
     - 997
   * - replica holds, ten copies of iref, tt
     - 2.18, 2.29, 2.25, 1.89
     - 1.87, 1.68, 1.49, 1.33
     - 0.40 / 0.53
     - 833
   * - replica holds, ten copies of iref, slow
     - 1.82, 1.86, 1.92, 1.51
     - 1.69, 1.41, 1.14, 0.73
     - 0.41 / 0.96
     - 919
   * - replica holds, ten copies of iref, fast
     - 4.03, 3.55, 3.33, 3.27
     - 2.47, 1.95, 2.14, 1.24
     - 0.76 / 1.24
     - 747
   * - gear at 0.05 ns, tt
     - 1.69, 1.88, 1.72, 1.68
     - 1.91, 1.74, 1.38, 1.25
     - 0.21 / 0.66
     - 1,468
   * - gear at 0.05 ns, slow
     - 1.66, 1.67, 1.65, 1.24
     - 1.33, 1.18, 0.93, 0.44
     - 0.44 / 0.89
     - 1,530
   * - gear at 0.05 ns, fast
     - 3.08, 2.52, 2.39, 2.45
     - 2.28, 2.24, 1.74, 1.40
     - 0.69 / 0.88
     - 1,659

The four figures in each cell are codes 4, 8, 16 and 24. The first row is the
circuit before this change (c68f996), and the next three are at seven copies of
iref. The two after them were run from scratch copies with one side of the
replica holds put back on the array's bias. The last three are the sign-off
run on 99e0ad2 (clean-clone CI, eight jobs at a time). At seven copies the
state-0 spread was within one LSB at all three corners, and the state-1
spread was not. At ten copies the state-0 spread is within one LSB at tt and
slow (0.40 and 0.41 fF) and misses at fast (0.76 fF), and state 1 meets at tt
only (0.53, 0.96 and 1.24 fF). Over the corners together the state-0 difference
runs from 1.51 to 4.03 fF, which the references sized at tt do not take up.
The last three rows are the same circuit with the timing decks under gear at
the 0.05 ns cap (clean-clone CI on f02438d). State 0 now meets at tt and slow
(0.21 and 0.44 fF) and misses at fast (0.69 fF), and state 1 misses at every
corner (0.66, 0.89 and 0.88 fF). The centred references at tt read 74.52 and
110.58 fF against the 74.86 and 110.65 fF built, within an LSB. The
high side is what read too much. Back on pbias it gives the spreads of the
array's holds, while the low side on nlow moves them by about 0.2 fF.

Part of what is left is small signal. The replica's own capacitance at
915 MHz less one eighth of the array falls by 0.35 to 0.37 fF from code 4 to
code 24 in both states at every corner (2.21 to 1.85 fF in state 0 at tt),
because the replica drivers' fixed capacitance does not scale with the group
(design review C2). The rest is timed. The timed replica less its own
small-signal capacitance falls by 0.61 fF from code 4 to 24 in state 1 at tt
(0.29 at slow, 0.83 at fast), against 1.25 fF with the array's holds. In state 0 it stays within
0.33 fF over the codes, and it sits 1.3 to 1.6 fF above small signal at fast
against -0.4 to +0.3 fF at tt and slow, which is the lifted state-0 gate of
design review R11. The state-0 offset therefore moves by about 1.5 fF between
tt and fast, which the references sized at tt do not take up.

The oscillator's timing deck (then the osc bench, ``signoff sim
signoff/thembs.toml osc`` at each corner, schematic) reads the replica's base
gate while it is timed. The first cut read
a state-0 mean of 117, 188 and 74 mV at tt, slow and fast with 442, 579 and
333 mV of ripple on 7613524's circuit.

.. list-table::
   :header-rows: 1

   * - corner, copies of iref
     - state-0 mean above vss (mV)
     - state-0 ripple (mV)
     - state-1 mean under vdd (mV)
     - state-1 ripple (mV)
     - counts per LSB
   * - tt, seven
     - 62.6
     - 435
     - 69
     - 324
     - 12.7
   * - slow, seven
     - 115.8
     - 595
     - 103
     - 462
     - 5.4
   * - fast, seven
     - 12.4
     - 351
     - 42
     - 257
     - 12.0
   * - tt, ten
     - 38.4
     - 438
     - 66
     - 311
     - 20.3
   * - slow, ten
     - 138.2
     - 592
     - 119
     - 443
     - 10.8
   * - fast, ten
     - 25.2
     - 319
     - 42
     - 235
     - 24.2

The rows at ten copies are the sign-off run on 99e0ad2 (clean-clone CI). At
seven copies the 20 mV target was met at fast only, and at ten copies it is
met at no corner. The counts per LSB come from 25 cycles
of code 16 and code 17 in each state, and with the weak holds the step that
they imply moves from 0.36 to 1.07 fF between windows and corners, against
0.56 to 0.59 fF for one eighth of the array. Slow now reads under the floor of
8.5 counts per LSB, and the count window has to be judged again on the trim
bench's own codes.

The trim bench on the replica holds (``signoff sim signoff/thembs.toml trim
--samples 0``, schematic) ends at code 11 at tt with a magnitude difference of
0.055 (d = -4.2 Ω, 7.9 counts per LSB, 1,298 s of CPU) and at code 6 at fast
with 0.094 (d = -7.2 Ω, absorbed fraction 0.738 in state 0, 1,492 s), against
code 12 and 0.030 at tt and code 4 and 0.142 at fast before. C_ref0 and C_ref1
are still sized to the old replica and have to be sized again.

A weak low-side hold cannot pull a lifted gate back quickly. Above vss it
saturates at its own current, so a gate that starts 0.2 V high takes
C × 0.2 V / K to come down, which is 90 µs for the base at 0.6 nA and still
2.7 µs for the base at the array's 20 nA. Where a gate starts depends on the
phase of the triangle when boost ends, because boost holds the gate at the
rail while the oscillator runs. A short deck shows it (schematic, tt). It
drives the top plates of the base and of one trim0 unit with an ideal 100 MHz
triangle of 0.55 V, which starts from its lowest point 100 ns after boost
ends. With the replica holds the base's mean sits at 212 mV, 3.3 to 3.8 µs
after boost, and at 136 mV with the array's holds. With the low-side hold
removed, so that only the off devices and the drain junctions conduct, it sits
at 220 mV, about the gate's half swing, so the junctions alone clamp the
negative peak near vss. Without the filter capacitor on nlow_replica the bias
node rides the triangle by 113 mV, and trim0's mean falls from 102 to 53 mV
while the base's stays at 211 mV.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges: ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, and
cap_cmim bcs and wcs against ss (1.08 V, -40 C) and ff (1.32 V, 85 C). The
corners and their rows are in crossings/thembs_crossings.toml, and ``make
crossings`` runs ``signoff sim crossings/thembs_crossings.toml BENCH --corner
NAME`` for each, into build/signoff/crossing_NAME_BENCH, and prints the table
(scripts/crossings.py). The trim bench ran at the two transistor crossings
only. All figures are from the schematic on 7613524. Figures in brackets come
from the same generated deck run by hand with ngspice, with a 0.5 ns step cap
(settle), an end at 7.3 µs (osc), or an .ac without KLU and the search
recomputed from the run's clock files (trim).

.. list-table::
   :header-rows: 1

   * - bench, figure
     - limit
     - ss 1.32 V -40 C
     - ff 1.08 V 85 C
     - ss cmim bcs
     - ss cmim wcs
     - ff cmim bcs
     - ff cmim wcs
   * - unit_cv, c1/c0
     - none
     - 1.915
     - 1.882
     - 1.867
     - 1.924
     - 1.867
     - 1.928
   * - unit_cv, r0 / r1 with driver (Ω)
     - none
     - 1.86 / 0.93
     - 2.14 / 1.05
     - 1.86 / 0.95
     - 1.93 / 1.02
     - 2.07 / 0.97
     - 2.15 / 1.04
   * - settle, error (%)
     - at most 5
     - stopped (0.036)
     - 0.60
     - 0.034
     - 0.039
     - stopped (0.81)
     - 0.77
   * - osc, start (ns)
     - at most 2000
     - 33.7
     - 26.4
     - 36.5
     - void (40.2)
     - 23.9
     - 26.5
   * - osc, counts per LSB
     - none
     - 8.64
     - 16.8
     - 7.69
     - void (8.79)
     - 9.54
     - 19.2
   * - power, total (µW)
     - at most 6 at 1.2 V, 27 C
     - 3.58
     - 3.01
     - 2.38
     - 2.65
     - 4.35
     - 4.82
   * - trim, code
     - none
     - void (15)
     - 6
     - not run
     - not run
     - not run
     - not run
   * - trim, separation
     - at least 0.6
     - void (0.784)
     - 0.806
     - not run
     - not run
     - not run
     - not run
   * - trim, magnitude difference
     - at most 0.05
     - void (0.038)
     - 0.109, missed
     - not run
     - not run
     - not run
     - not run
   * - trim, absorbed 0 / 1
     - at least 0.75
     - void (0.781 / 0.809)
     - 0.733, missed / 0.834
     - not run
     - not run
     - not run
     - not run

The settle deck stopped with 'timestep too small' at an FM0 edge at two
crossings, on the supply's branch. With a 0.5 ns step cap it runs through
there, but the same cap stops it at the locked slow corner at 413 ns, so the
deck keeps its 2 ns cap and both crossings stay in signoff/pending. The osc
deck's last window was too short for 25 periods once the period passes 16 ns,
and the deck now ends at 7.3 µs. The trim bench's .ac operating point failed
with KLU at the PSP noise node of a replica MOSCAP, and the same deck
converged without KLU and gave the same impedances to six digits at ff,
1.08 V, 85 C, so the .ac deck now leaves KLU out. Neither crossing has been
run again since those two changes. At ff, 1.08 V and 85 C the search ends at
code 6 with d = -8.3 Ω and misses the magnitude difference and the state-0
absorbed fraction, as at fast (design review C3, see Replica against the array
over corners). The counts per LSB fall to 7.69 at ss with cap_cmim bcs and 8.34
in the trim bench at ss, 1.32 V, -40 C, below the floor of 8.5.

Whole circuit, run by hand
--------------------------

The calibrated bench was run to its end once at each corner outside CI, with
``scripts/calibrated.py`` on signoff's header and netlist for that corner
(schematic, 0.1 ns step cap, input bridge with one threshold, revision before
the fallback reference in thembs_bias, which is off in these runs). The .ac of
each run was repeated on that revision's top level after the transient, since
the top level had gained its cal_fault port meanwhile. CPU is ngspice's
analysis time on a loaded machine.

.. list-table::
   :header-rows: 1

   * - corner
     - calibration time (µs)
     - code (trim bench)
     - pattern errors
     - magnitude difference (untrimmed)
     - d (Ω, untrimmed)
     - absorbed 0 / 1
     - CPU (s)
   * - tt
     - 86.13
     - 12 (12)
     - 0
     - 0.030 (0.068)
     - -2.34 (4.53)
     - 0.785 / 0.811
     - 7718
   * - slow
     - 86.13
     - 15 (16, 15 reachable)
     - 0
     - 0.031 (0.005)
     - -2.40 (-0.54)
     - 0.792 / 0.819
     - 7222
   * - fast
     - 86.13
     - 4 (4)
     - 0
     - 0.142 (0.154)
     - -10.96 (10.30)
     - 0.704 / 0.839
     - 8345

Every corner resets, calibrates in 86.13 µs and follows the FM0 pattern with no
wrong half-bit. The earlier runs ended at code 0 and took 81 and 44 µs because
the input bridge counted some edges twice (Design failures). With the trim
bench's decks at trtol = 1, as ngspice sets it for the XSPICE deck, the trim
bench (``signoff sim ... trim``, schematic) gives the same code at tt and fast
and the same figures, and at slow it ends at 16 with 15 among the codes that
one count per window can reach. The references' deck at tt reads 1076.0,
825.8, 1051.6 and 823.8 counts for ref0, ref1 and code 16 in both states, the
whole circuit 1076, 826, 1051 and 824. At the default trtol of 7 the same deck
read 1079.1, 827.7, 1058.8 and 826.4, so the period moves by up to 0.7 % with
the time step. Fast misses mag_diff (d = -11 Ω) because the replica's drivers
do not scale to one eighth there (design review C2).

The same script was run again at each corner on 7d234b7's circuit, with the
fallback reference and the Schmitt trigger's PMOS feedback at the kit's
minimum, at the same time as other jobs. The tt run's own .ac stopped at the
operating point that the .ac deck now passes (Design failures), so it was
repeated with the present deck after the transient.

.. list-table::
   :header-rows: 1

   * - corner
     - calibration time (µs)
     - code (trim bench)
     - pattern errors
     - magnitude difference (untrimmed)
     - absorbed 0 / 1
     - CPU (s)
   * - tt
     - 86.13
     - 12 (12)
     - 0
     - 0.030 (0.068)
     - 0.785 / 0.811
     - 9263
   * - slow
     - 86.13
     - 16 (16)
     - stopped at 92.126 µs
     - 0.005 in the trim bench at code 16
     - 0.807 / 0.811 in the trim bench
     - 7310 until the stop
   * - fast
     - 86.13
     - 4 (4)
     - 0
     - 0.142 (0.154)
     - 0.704 / 0.839
     - 9726

On 2db8dd2 (replica holds, ten copies of iref, G = 12, trap at trtol 7 under
the 0.1 ns cap) the bench ran through ``signoff sim`` with its minutes raised
in a scratch copy of the configuration, schematic, with up to nine ngspice
runs on the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - calibration time (µs)
     - code (trim bench)
     - pattern errors
     - magnitude difference (untrimmed)
     - absorbed 0 / 1
     - CPU (s)
   * - tt
     - stopped at 36.3 µs
     - (13)
     - none
     - none
     - none
     - 3115 until the stop
   * - slow
     - 86.13
     - 17 (17)
     - 0
     - 0.018 (0.005)
     - 0.821 / 0.805
     - 8634
   * - fast
     - 86.13
     - 6 (8)
     - 0
     - 0.094 (0.154)
     - 0.738 / 0.825
     - 8366

At tt the transient stopped with 'timestep too small' at a replica MOSCAP's
internal gate node (see Trim bench). At fast the whole circuit ended two codes
below the trim bench under the same setting. The cause is not traced. Both
benches take the same method and cap, so the step error is common to them.
The trim bench's replica window is 1 µs of the logic's 6 µs, and the state-0
gate drifts over the window (design review C3), which was measured only at tt
(0.67 counts). The whole circuit has not been run to its end at the 0.05 ns
cap, where the trim bench ends at code 9 at fast.

At tt a gear run at the 0.05 ns cap (96bc682, ``signoff sim`` with the
bench's minutes raised in a scratch copy of the configuration, schematic) went
past 36.3 µs, where trap had stopped, and was stopped by hand before its end
for lack of time. The logic's window counts against the trim bench's own decks
at tt read as follows.

.. list-table::
   :header-rows: 1

   * - window
     - load
     - whole circuit (counts)
     - trim bench (counts)
   * - 0 / 1
     - C_ref0 / C_ref1
     - 1669 / 1298
     - 1668.5 / 1297.8
   * - 2 / 3
     - code 16, state 0 / 1
     - 1654 / 1289
     - 1657.8 / 1289.5
   * - 4 / 5
     - code 8, state 0 / 1
     - 1718 / 1326
     - 1718.4 / 1324.3
   * - 6 / 7
     - code 12, state 0 / 1
     - 1686 / 1307
     - 1687.4 / 1307.9
   * - 8 / 9
     - code 14, state 0 / 1
     - 1670 / 1300
     - 1673.4 / 1299.2
   * - 10 / 11
     - code 15, state 0 / 1
     - 1662 / 1293
     - 1665.6 / 1291.7

The run was stopped by hand at 86.8 µs, after the twelfth window and before
the pattern. The references agree within half a count, and the trial codes
follow the trim bench's search (16, 8, 12, 14, 15). Against the references'
sum of 2967 the replica reads 2943, 3044, 2993, 2970 and 2955, so the logic
keeps code 14, as the trim bench does, though the code was read from these
counts and not from the end of the run. The state-0 windows read up to 3.8 counts fewer
in the whole circuit. A timing deck with a whole 6 µs window after a 0.5 µs
boost at code 16 (by hand, 1,618 s of CPU) reads 1653.9 in state 0 and 1289.7
in state 1, as the whole circuit does. Its state-0 period rises by about
0.005 ns every microsecond over the whole window (7.244 to 7.270 ns), because
the state-0 gate keeps climbing as it rectifies the triangle (design review
R11), while the state-1 period settles within the first microsecond. The trim
bench takes the rest of the window at the period of its first microsecond's
end, so it reads state 0 up to 0.35 LSB high at tt. This is where the two
benches' codes can part, and a state-0 window simulated whole would cost the
trim bench about three times its time points.

The bench was run by hand again on be4aa44 at tt and slow (gear at the 0.05 ns
cap, the FM0 pattern 15.625 ns later, ``signoff sim`` with the bench's minutes
raised in a scratch copy of the configuration, schematic). The runs shared the
machine with a CI run for an hour, niced, and were stopped by hand when this
revision closed. At tt the logic read the same counts as the run above, count
for count, up to window 9. At slow it reached window 10 at 80.4 µs, before the
pattern, so the moved pattern has still not been shown past the stop at 92.126
µs. Its counts against the trim bench's at slow (96bc682, same circuit)
follow.

.. list-table::
   :header-rows: 1

   * - window
     - load
     - whole circuit (counts)
     - trim bench (counts)
   * - 0 / 1
     - C_ref0 / C_ref1
     - 1121 / 853
     - 1120.6 / 852.3
   * - 2 / 3
     - code 16, state 0 / 1
     - 1126 / 863
     - 1127.5 / 862.3
   * - 4 / 5
     - code 24, state 0 / 1
     - 1085 / 839
     - 1088.1 / 839.5
   * - 6 / 7
     - code 20, state 0 / 1
     - 1107 / 852
     - 1107.6 / 850.2
   * - 8 / 9
     - code 18, state 0 / 1
     - 1115 / 856
     - 1117.0 / 857.1

The trial codes are 16, 24, 20, 18 and 17. At code 18 the whole circuit reads
1971 against the references' 1974 and drops the bit, where the trim bench
reads 1974.1 against 1972.9 and keeps it. Its state-0 window reads 2 counts
fewer and its references one more, which is the trim bench's state-0 sample of
its first microsecond again (see above), about half an LSB at slow where the
search's spans give about 4.3 counts per LSB. Code 17's state-0 window read
1121, and with a state-1 count between code 18's 856 and code 16's 863 its sum
lies 3 to 10 counts above the references', so the whole circuit would end at
code 17 against the trim bench's 18 (estimated from those counts, since the
run stopped before window 11).

Cost of the calibrated run
--------------------------

The whole-circuit calibrated run is the longest in CI. Its cost is time points
times Newton iterations times 1 to 1.7 ms per iteration for the PSP devices of
the analog top level: 268 after the drivers came to share one input inverter
per group and one low-side hold bias, 282 with the base group and its replica
split into eight, against 339 in the first cut. Four attempts were made
to run it with free time steps.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - first cut, 0.1 ns step cap (design review)
     - runs; 10,000 points per µs, about 90 s of CPU per µs of calibration
   * - steered oscillator, supply through 1 Ω and 1 nF, pads of 0.5 pF on the
       logic pins and 1 pF on iref, step caps of 2, 1, 0.5, 0.4 and 0.25 ns
     - the oscillator alone (bias, oscillator and three capacitor loads) ran
       20 µs at 0.25 ns with 4.1 points per ns and 3.6 iterations per point,
       but stopped at 1.5 to 2.5 µs at 0.4 and 0.5 ns. The whole circuit
       stopped at 2.38 µs at 0.25 ns, and the osc bench at 0.27 µs.
   * - comparator slowed on purpose (50 fF on the Schmitt output, 2 fF on
       every oscillator node, chgtol = 1e-15), 1 ns step cap
     - the oscillator alone ran 20 µs, but at 412 Newton iterations per
       period and with its period stretched from 17 to 29 ns. With 100 fF and
       a Schmitt trigger of twice the size it stopped at 2.4 to 3.5 µs.
   * - present circuit with the corrected input bridge (see Design failures),
       whole deck at tt for 5 to 8 µs, step caps of 0.25, 0.5 and 1 ns,
       ngspice's trtol for XSPICE decks (xtrtol) at 1, 2 and 3, reltol 3e-4
       and 1e-3, chgtol 1e-18, method gear and trap
     - only trtol = 1 with reltol = 3e-4 and gear runs: 0.25 ns with and without the
       logic, and 0.5 and 1 ns with chgtol = 1e-18 at three to five times the
       CPU (stopped by hand at 6 µs). Every looser setting stops at the oscillator's first or second
       flip, 20 to 35 ns after osc_en. The run that goes is held by the
       truncation error, not by the cap: about 12,000 points per µs, no fewer
       than at 0.1 ns. Of about 104 points per period, 59 fall in the two
       comparator transitions (about 0.9 ns each, down to 5 ps steps at the
       osc_clk edge) and 31 at the cap on the ramps. Ideal copies of the
       comparator's output and inner nodes onto 1 pF, which load nothing and
       let the truncation error see those voltages, did not help: 1 ns and
       0.5 ns caps still stopped at the first and second flip.

The cause is in the kit's PSP model as ngspice loads it. An inverter of two
sg13_lv devices driven by a slow ramp, with a 5 ns step cap, crosses its whole
swing in one 5 ns step. ngspice does take the OSDI devices' node charges into
its truncation error, but a small device moves a few femtocoulombs, below the
default chgtol of 1e-14 C, so only a tight trtol or a far smaller chgtol lets
the error see a flip coming. A regenerative flip is therefore taken inside one long step, where
Newton cycles between the two states of the Schmitt trigger. The model has no
iteration limiting, so the iterate runs off to tens of kilovolts and the model
returns NaN (seen with a probe loaded around the model's evaluation, outside
the project).
ngspice starts each retry from that iterate, so every smaller step fails too
and the run stops with 'timestep too small' at whichever node comes first.
Explicit wire capacitance on the switching nodes lets the truncation error see
the flip only after it has started, which is too late.

The benches that run the oscillator therefore keep a 0.1 ns step cap. At that
cap the whole circuit costs about 60 s of CPU per simulated µs once the
oscillator runs, 6,272 s for the run at tt against the bar of 1,500 s (5,613 s
at slow and 5,002 s at fast), so the calibrated bench's time-out still stops
it in CI and its rows stay open.

The cap sets a floor under the whole run, not only where the oscillator runs.
On 2db8dd2 under trap at 0.1 ns (``signoff sim`` of the calibrated bench with
its minutes raised in a scratch copy of the configuration, schematic, up to
nine ngspice runs on the machine) the saved waveform shows these time points
per µs over the phases of the run.

.. list-table::
   :header-rows: 1

   * - phase
     - slow (points per µs)
     - fast (points per µs)
   * - reset and start, 0 to 3 µs
     - 10,100
     - 10,300
   * - reference windows, 3 to 16 µs
     - 10,231
     - 10,837
   * - replica windows, 16 to 87 µs
     - 14,660 to 14,911
     - 11,449 to 11,636
   * - hand-over, FM0 pattern and tail, 87 to 105.6 µs
     - 10,020 to 10,070
     - 10,030 to 10,063

The references' windows run at the cap, and the replica's windows add a third
at slow and a tenth at fast for its gate nodes. Slow ran 1.51 million points
at 3.08 iterations a point in 8,634 s of CPU, fast 1.29 million at 3.49 in
8,366 s, at code 17 and code 6. At tt the run stopped at 36.3 µs under trap.
With the 0.05 ns cap that the step check needs (see Trim bench) the floor
doubles. A gear run at tt took 2,200 s of CPU for its first 16.7 µs, about
132 s a simulated µs with four to six runs on the machine, which puts the
whole run near 14,000 s. The bench's own parts (the clock, reset and fm0
sources with their pads and buffers, 16 saved nodes, 1 µs of tail and five clk
cycles before the pattern) hold no oscillating node, and cutting them all
would save under 4 % of the run. The cost is the circuit's, at 86 µs of
calibration under a 0.05 ns cap, and the bar of 4,500 s is not met.

Three more kinds of attempt were made on the step and on the cost of a point,
all on the circuit of f02438d (unchanged since), run by hand at tt. The step
settings ran on the trim bench's reference deck, which times both references
and code 16 in each state over 3.9 µs. The compared sum is code 16's two
windows less the references' in counts, and one LSB there is 11.6 counts. The
CPU figures were taken with four to nine runs on the machine, so the points
are the figure to compare.

.. list-table::
   :header-rows: 1

   * - setting
     - points
     - iterations a point
     - CPU (s)
     - compared sum
     - off from gear at 0.025 ns (LSB)
   * - gear, 0.025 ns cap
     - 161,236
     - 2.79
     - 752
     - -19.60
     - 0
   * - gear, 0.05 ns cap (the benches)
     - 88,657
     - 3.03
     - 433
     - -18.99
     - 0.05
   * - gear, 0.07 ns cap
     - 69,657
     - 3.26
     - 370
     - -26.13
     - 0.56
   * - gear, 0.1 ns cap
     - 57,187
     - 3.57
     - 335
     - -45.96
     - 2.27
   * - gear, 0.1 ns cap, chgtol 1e-16
     - 126,064
     - 3.13
     - 631
     - -22.22
     - 0.23
   * - gear, 0.1 ns cap, chgtol 1e-17
     - 169,906
     - 2.94
     - 782
     - -19.86
     - 0.02
   * - gear, 0.2 ns cap, chgtol 1e-17
     - 161,893
     - 2.97
     - 754
     - -18.81
     - 0.07
   * - gear, 0.1 ns cap, trtol 1, chgtol 1e-16
     - 217,994
     - 2.88
     - 940
     - -20.09
     - 0.04
   * - trap, 0.1 ns cap, chgtol 1e-16
     - 92,263
     - 3.20
     - 477
     - -25.22
     - 0.48
   * - trap, 0.025 ns cap
     - 156,546
     - 2.77
     - 718
     - -18.51
     - 0.09

Each period reads about one time step short per comparator flip (ref0 at
7.03, 7.19 and 7.25 ns for caps of 0.1, 0.05 and 0.025 ns), because a flip
taken inside one step reverses the ramp from that step's start. The error is
nearly common to all loads, so the compared sums converge long before the
periods do. A chgtol low enough for the truncation error to see the flip coming
(1e-17 C) does converge at a looser cap, but it spends its points at every flip
and takes 1.8 to 1.9 times the points of the plain 0.05 ns cap. No setting
tried holds the sums within a quarter of an LSB with fewer points than gear at
0.05 ns.

The cost of a point was then measured on the first 0.6 µs of the same deck at
gear and 0.05 ns, with the machine otherwise idle: 13,815 points, 2.79
iterations a point and 49.2 s, of which 83 % is the devices' load. A profile of
that run puts 49 % of the CPU in the kit's psp103 model, 12 % in psp103_nqs
(the 26 rfmode MOSCAPs), 15 % in the maths library that both call, and 22 % in
ngspice itself. ngspice's bypass option (53.9 s, the same points and
iterations) and the kit's models compiled again by OpenVAF for this machine's
processor rather than a generic one (52.2 s) both ran slower. The kit's
shipped models are the generic build, byte for byte. The cost of a point is
therefore the count of PSP instances, 315 in the calibrated deck (86 in the
oscillator with its decode cells, 119 in the twelve array and replica drivers,
26 in the core), and the run's cost is that times 20,000 points per simulated
µs over 105.6 µs. Neither the integration method, the step, the model build
nor the bench's own parts gives the three times that the bar needs.

Calibration on transistor periods and the whole circuit
-------------------------------------------------------

A product-length calibration costs 10,000 to 14,000 s of CPU a corner at the
step where the compared sums converge (Cost of the calibrated run), so CI no
longer runs it. Three benches now share the work. The trim bench proves the
calibration's accuracy on converged transistor periods, with the logic's own
decisions. The whole_circuit bench proves that the transistors and the logic
work together through every phase with the count window shortened to G = 2.
``make calibrated`` records the product's G = 12 run outside CI, from
calibrated/thembs_calibrated.toml, whose signoff table is the record.

Playback through the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench writes a table of the periods that it timed and runs
thembs_cal at G = 12 in Icarus (benches/thembs_cal_playback.sv). Its
oscillator takes the period of whatever load osc_sel, state and trim select.
Only cycles 1 to G of a window are counted, so the boost, decision and
hand-over cycles may hold a load that the bench never timed. The hand-over
cycle does whenever the last bit is cleared, and plays the last timed period.
The bench fails if the logic counts an untimed load, raises cal_fault, keeps
a code outside the search's reachable set, reads a window other than floor(x)
or floor(x) + 1 of its load, or keeps a code that the Python mirror's rule
would not keep from the logic's own counts. cal_time_us is the logic's
cal_done after the release of rst_n in that run, 86.25 µs at every corner,
which only the fault path could move (design review R20).

Whole-window drift
~~~~~~~~~~~~~~~~~~

The search's replica sample is now 0.5 µs after a 200 ns boost, against 1 µs
before, which cut the search's decks from about 1,500 s to 775 s at tt. What
a sample misses is measured instead. At the code found, the logic's window in
each state (the 500 ns boost cycle and then 6 µs, gear at 0.05 ns) is timed
by a deck of its own, and the two decks run side by side. Each state's shortfall is the
search's own sample count less the whole window's count, and the walk is
widened by it on one side. A replica window in state s with a positive
shortfall can read from floor(x - s) up to floor(x) + 1, and one with a
negative shortfall from floor(x) up to floor(x - s) + 1. The figures are the
worst over the widened set.

.. list-table:: Shortfalls and codes (trim bench on 3294f57, schematic, by hand)
   :header-rows: 1

   * - corner
     - code
     - reachable
     - state 0 (counts)
     - state 1 (counts)
     - mag_diff
     - cpu_s
   * - tt
     - 14
     - 13, 14
     - 3.73
     - -0.33
     - 0.018
     - 1,826
   * - slow
     - 17
     - 17
     - -0.34
     - -0.74
     - 0.018
     - 1,780
   * - fast
     - 9
     - 8, 9
     - 25.59
     - -0.20
     - 0.044
     - 1,958

State 1 drifts the other way: its period falls from 9.27 to 9.24 ns over the
window at tt, so the sample reads low. At fast the state-0 period is still
climbing at the window's end (5.39 to 5.48 ns at code 9), which is the
rectification of design review R11, and the shortfall of 25.6 counts is about
1.8 LSB at 14.4 counts per LSB. It adds code 8 to the reachable set. At slow
the bench now ends at code 17, where the whole circuit's window counts ended
on be4aa44 (Whole circuit, run by hand). In the playback code 18's bit drops
with 1117 + 853 = 1970 counts against 1973, where the 1 µs sample had kept it.
The whole window at 0.05 ns reads 1670.4 and 1298.3 at tt, code 14, against
the whole circuit's 1670 and 1300.

The shortfall is measured at the code found and applied to every code of the
walk. On 3294f57 the single whole-window deck took 1,050 of the run's 1,826 s
at tt. Two cheaper decks at the 0.1 ns cap were tried at tt, code 14, and both
missed the half-count bar in state 1, so the whole windows stay at the 0.05 ns
cap.

.. list-table:: Shortfall at the 0.1 ns cap against the converged one (tt, code 14, schematic)
   :header-rows: 1

   * - deck
     - state 0
     - state 1
     - CPU s
   * - 0.05 ns, against the search's own sample (the bench)
     - 3.73
     - -0.33
     - 1,050
   * - 0.1 ns, against the deck's own first 0.5 µs
     - 3.71
     - -3.12
     - 761
   * - 0.1 ns, the search's two short windows first, then the whole windows
     - 6.22
     - -2.29
     - 873

The state-0 deck starts in state 1 and holds the logic's boost and the first
3 µs of the state-0 count. The state-1 deck follows a state-0 window as short
as the search's with the logic's boost and 2 µs of the state-1 count. At the
0.05 ns cap the state-1 window depends little on the state-0 window before it,
and its period is flat or drifts linearly after the first microsecond, so the
rest of its window follows a line through the frequency over the last half
simulated, which reads close to the whole window after a whole state-0 window.
The state-0 period climbs faster towards the window's end (5.40 to 5.67 ns at
fast, code 13), where a line falls short, so the rest of that window follows a
parabola through the frequency over the last 1.5 µs. Until 7aca005 the
state-0 window was simulated whole and the state-1 deck held 3 µs (2.5 µs on
7aca005 itself). The parabola was checked against four whole state-0 windows
of gear decks, the three of the trim runs on 7aca005 and the 0.025 ns deck of
the step check (schematic, by hand):

.. list-table:: State-0 whole-window count from 3 µs, less the whole window's (counts)
   :header-rows: 1

   * - corner, code, cap
     - whole window
     - line
     - parabola
   * - tt, 16, 0.05 ns
     - 1669.40
     - 0.00
     - +0.33
   * - slow, 20, 0.05 ns
     - 1109.05
     - +0.23
     - -0.83
   * - fast, 13, 0.05 ns
     - 2179.76
     - +6.45
     - +1.47
   * - fast, 13, 0.025 ns
     - 2162.71
     -
     - +1.83

So at fast the state-0 shortfall reads about 1.5 to 2 counts low, 0.2 LSB,
against the 34 counts it measures. A parabola through 2.5 or 3.5 µs read up to 7.5
and 4.5 counts off at fast, so 3 µs is kept.

.. list-table:: State-1 whole-window count (schematic, by hand; the first column on the same circuit before the cuts of CI's budget, the others on 191b9e2)
   :header-rows: 1

   * - corner, code
     - whole window after a whole state-0 window
     - 3 µs after a short state-0 window, extrapolated
     - 2.5 µs of the same deck
     - 2 µs of the same deck
     - 2 µs from state 0's operating point
   * - tt, 16
     - 1305.31
     - 1305.43
     - 1305.64
     - 1306.08
     - 1306.08
   * - slow, 20
     - 860.70
     - 860.86
     - 860.88
     - 860.81
     - 860.91
   * - fast, 13
     - 1721.44
     - 1721.55
     - 1721.99
     - 1721.17
     - 1721.52

The bench's state-1 deck was the second column, and is now the fourth. A deck from state 0's
operating point with 2.5 µs of the count was tried to save 1.2 µs a run. It
read the state-1 window 0.24 counts higher at tt, code 16, and the widened
walk there then reached code 17 with a magnitude difference of 0.025, against
code 16 alone with 0.002 (trim, by hand, schematic), so the bench keeps the
second column. The state-0 window drifts too much for a coarser step. At slow,
code 20, a whole state-0 window at the 0.1 ns cap read 6.3 counts below its
own first 0.5 µs, where the 0.05 ns cap reads 11.3, and at fast, code 13, the
search's deck at the 0.1 ns cap read 74 counts above the 0.05 ns cap in
state 0 (schematic, 191b9e2, by hand).

Whole circuit at G = 2
~~~~~~~~~~~~~~~~~~~~~~

scripts/whole_circuit.py compiles the co-simulation wrapper with
WINDOW_CYCLES = 2, which thembs_cal accepts (it refuses G < 2 at
elaboration, because its start sample at cycle 2 would then come after the
window's end). The transient runs at the 0.1 ns cap: reset release
at 1 µs, the whole sequence, one clk cycle, the data bits 1 0 0 1 in FM0 at
640 kb/s and a short tail, 34.5 µs in all. The bench takes each window's two
sample edges from its own waveform of the buffered clk, counts the osc_clk
edges of both polarities between them and compares each count with the one
that the logic printed. The wrapper's $time prints picoseconds under d_cosim,
so the printed time only has to fall within 5 ns of the clk edge two cycles
after the window's end.

.. list-table:: Whole circuit at G = 2 (5848f31 at tt, 29d2ae2 at slow and fast, schematic, by hand)
   :header-rows: 1

   * - corner
     - code
     - window counts (0 to 11)
     - cal_done after release
     - half-bits wrong
     - cpu_s
     - points per µs
   * - tt
     - 12
     - 284 220 279 218 290 224 286 220 282 220 284 220
     - 51 cycles
     - 0
     - 2,362
     - 13,383
   * - slow
     - 16
     - 189 144 190 145 183 140 186 142 187 144 188 144
     - 51 cycles
     - 0
     - 2,026
     - 12,519
   * - fast
     - 6
     - 382 295 367 287 382 295 389 300 383 297 381 296
     - 51 cycles
     - 0
     - 2,772
     - 14,323

In all three runs every window count equals the waveform's edge count. With
iref open (0.2 ns cap, 14.0 µs) the logic read 0 counts in its first window,
raised cal_fault and handed over after 10 cycles, the fault path's own count.
The code at G = 2 is coarse, since a window holds about 290 edges and the
counts per LSB scale with G.

The table's runs took gear. For CI's budget the run now takes the
trapezoidal rule at the same cap, which takes about a fifth fewer points. At
tt, slow and fast it read 0 half-bits wrong with cal_done after 51 cycles, at
codes 16, 21 and 13, with 10,767, 10,475 and 11,289 points per µs and 3,829,
3,563 and 4,378 s of CPU (``signoff sim`` by hand from a scratch copy whose
whole-circuit deck is the one that 1935ec1 builds, schematic, beside up to
nine other runs). Its code is not the product's, since trap misreads the
replica's state-0 drift over long windows (Trim bench), and no row takes it.
The product-length run keeps the trim bench's gear at 0.05 ns.

Product-length run
~~~~~~~~~~~~~~~~~~

``make calibrated`` runs ``scripts/whole_circuit.py --product`` (G = 12,
gear at 0.05 ns, the longer pattern and the .ac in each state) at tt, slow and
fast in parallel, and prints the logic's window counts from each corner's log
as they come. Its rows repeat the specification's limits on its own figures.
At tt on 5848f31 (the bench run by hand) the first two windows read 1669
(ref0) and 1298 (ref1), at about 98 s of CPU per simulated µs, so a corner
costs about 10,400 s. ``make calibrated`` on 201ea53 printed the first
window's count at each corner, 1669 at tt, 1121 at slow and 2218 at fast, and
was then stopped. No corner has been run to its end on this revision
(signoff/pending, calibrated_record and calibration_fast).

CI's budget
~~~~~~~~~~~

CI has two hours on 8 cores, and signoff starts the runs in the order of the
rows, so the trim bench's two cap_cmim corners, whose rows come last in the
locked limits, start last. On the plain unit the sign-off ran past the two
hours (see Design failures, CI past its two hours), and its runs were cut to
what the locked rows need:

- The osc deck ends at 1.1 µs, after the start-up on C_ref0 that its locked
  row judges. The periods of the four loads, the fixed share and the replica
  gate while timed are in benches/osc_timing.sp, the 4.3 µs deck that osc
  was before. It runs with the timed replica bench (1,667 s at tt) from
  replica/thembs_replica.toml, outside CI (``make replica``), with the
  project's rows on both. The start-up reads 46.4 ns at slow, as the longer
  deck did.
- The trim bench no longer times the neighbour code that served only its
  printed counts_per_lsb. The visited spans still give counts_per_lsb_visited.
- The whole windows run as two decks side by side (see Whole-window drift),
  10.9 µs of simulated time against 13.1 µs in one deck before. Both start
  under Linux's SCHED_IDLE policy, on cores that nothing else wants. When the
  bench asks for them, the state-0 deck takes the bench's priority, and the
  state-1 deck after it.
- The timing decks leave out the array's MOSCAPs and slices and the base's
  input inverter, which only the array's drivers used. The oscillator never
  sees them. At fast, code 13, the search's deck then ran 8 % faster and read
  its two counts within 0.07 of the whole top level (schematic, 191b9e2).
- When cores are idle, the search times the two codes that its next step may
  try while it times the present one, under SCHED_IDLE, and gives a deck the
  bench's own policy once the search asks for it. The decks are those the
  search would run itself, so the figures do not change. In CI this serves
  the last runs, when most cores have come free. With nice 10 instead, the
  trim runs that started together at the beginning of CI each saw idle cores
  and started two decks ahead, and those eight decks took 7.5 % of the
  machine from the others (a clean-clone CI stopped after nine minutes).
  Leaving SCHED_IDLE needs root, so without it nothing runs ahead.
- .ci/run runs the core's sign-off beside the models' sign-off, and starts
  every run of the models' sign-off at once. The trim bench's decks run at
  nice 5, so the whole-circuit runs keep their cores, and the trim runs at
  the cap_cmim corners, whose rows come last, no longer wait for the others
  to end. Each trim run then takes most of CI's time, and all of them end
  together.
- The search hands over its nominal code before its walk over every reading,
  and the whole-window decks start there under SCHED_IDLE, so at the end of CI
  they run beside that walk.

In a clean-clone CI with eight runs at once, the whole-circuit runs took
3,876, 3,214 and 4,874 s of CPU and ended after 56, 67 and 84 minutes. The
trim runs took 2,376 to 3,289 s each. The runs after the eighth mismatch
sample (settle, osc, power, model, the logic's benches and the flow) ran one
after another in the one slot that was free from 67 to 80 minutes, and the
two cap_cmim trim runs started at 84 and 85 minutes. They were still in their
whole windows at 103 minutes, on course for about 118 minutes, and the run
was stopped.

The sign-off does not fit CI's two hours at the rate this machine now gives.
The clean-clone CI on 957aae8, with every run started at once, was stopped
after 30 minutes. By then the whole-circuit runs had each taken 23 minutes of
CPU for 7.1 to 10.3 of their 34.5 µs, and the thirteen trim runs had each
finished only their references' deck, about 500 s of CPU for 2.9 µs. A trim
run simulates 18 to 23 µs, so at about 170 s of CPU per µs the thirteen take
about 45,000 s, the whole circuits about 14,000 s and the rest about
2,500 s, against 57,600 s on 8 cores in two hours. No schedule fits that.
The machine's rate also varies. A 0.5 µs trim deck took 96 s of CPU alone,
103 s each with four at once, 87 s each with eight at once and 102 s each
with sixteen at once (schematic, fast, code 13, by hand), so sixteen at once
gave 11 % less work an hour than eight. The earlier CI's trim runs, with the
same decks, came to about 125 to 145 s of CPU per µs.

Three cuts followed. The whole circuit's CI run takes the trapezoidal rule
at its 0.1 ns cap (see Whole circuit at G = 2). The search's replica sample
is 0.4 µs instead of 0.5 µs, and the state-1 whole-window deck simulates
2.5 µs of the count instead of 3 µs. With the two trim cuts the bench ran 18.2,
20.8 and 20.8 µs at tt, slow and fast, against 19.8, 22.8 and 22.8 µs (trim by
hand on 7aca005's circuit and benches, schematic, three runs and up to three
whole-circuit runs on the machine):

.. list-table:: Trim bench with the 0.4 µs sample and the 2.5 µs state-1 deck
   :header-rows: 1

   * - corner
     - code
     - reachable
     - shortfall, state 0 / 1 (counts)
     - mag_diff
     - cpu_s
   * - tt
     - 16
     - 16, 17
     - 3.82 / -0.98
     - 0.025
     - 2,522
   * - slow
     - 20
     - 18 to 20
     - 8.66 / -3.03
     - 0.036
     - 2,933
   * - fast
     - 13
     - 10 to 13
     - 34.91 / 5.17
     - 0.075
     - 3,771

Slow and fast keep their codes and figures. At tt the shorter sample brings
code 17 within one count, so the worst code there is 17 with 0.025 against
code 16 alone with 0.002 before, which still meets 0.05 but misses the
stretch goal of 0.02. The cpu_s figures include decks run ahead on idle cores.

A clean-clone CI with those cuts was stopped after 24 minutes. By then each
trim run had simulated about 2.1 µs at about 160 s of CPU per µs, and at
that rate the sign-off was on course for about two hours. The whole windows
were then cut too (see Whole-window drift): the state-0 deck simulates 3 µs
of the count and follows a parabola through its frequency for the rest, and
the state-1 deck simulates 2 µs. A trim run at tt then simulates about
14.7 µs, against 19.8 µs before these cuts.

Port impedance model
--------------------

model/thembs_branch.va is the branch at rf as r in series with C, with C0
and C1 linear in the code and r0 and r1 fixed per state. The model bench
(scripts/model.py) fits them by least squares to the calibrated bench's .ac
deck at codes 0, 8, 16, 24 and 31, compiles the model with OpenVAF, and
compares the model's separation with the transistors' at codes 4, 12, 20 and
28, midway between the fit's codes. Its figures are from ``signoff sim ...
model`` at each corner (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - separation error (code)
     - C0 at code 0 + per code (fF)
     - C1 at code 0 + per code (fF)
     - r0 / r1 (Ω)
     - fit residual (Ω)
     - CPU (s)
   * - tt
     - 0.0017 (4)
     - 517.84 + 4.606
     - 808.65 + 4.606
     - 1.99 / 1.08
     - 0.25
     - 31
   * - slow
     - 0.0015 (4)
     - 508.03 + 4.494
     - 791.81 + 4.494
     - 1.94 / 1.09
     - 0.22
     - 54
   * - fast
     - 0.0020 (4)
     - 531.11 + 4.710
     - 826.66 + 4.710
     - 2.07 / 1.10
     - 0.29
     - 30

The slope is the same in both states, as parking on both sides should give.
Most of the residual is r, which steps by 0.1 to 0.25 Ω with trim bits 3 and
4 while the model holds it fixed. At slow three of the eighteen operating
points fall back to ngspice's transient start, whose default 10 µs left the
base gate at 0.69 V and bent the fit to a residual of 2.6 Ω. Every .ac deck
now runs that start for 100 µs.

The logic bench (scripts/logic_bench.py) closes the loop of thembs_cal in
Icarus around a behavioural branch with the model's equations, whose periods
are set from the osc bench's figures in the Oscillator section. It ends at the
code where the replica's count sum equals the references' (14 at tt, 16 at
slow, 9 at fast in its own parameters at G = 8), rounds k + 0.9 up, gives code 16 with
cal_fault for a dead or runaway oscillator, keeps every count when the
oscillator slows threefold while boost is high, recovers from reset in a
window, a decision or after a fault, and follows 128 FM0 half-bits after the
hand-over with the logic's clock stopped. The real RTL gives no failure. The
planted reversal of the bit decision gives 124.

Calibration logic flow
----------------------

The flow bench (scripts/flow.py) runs the kit's stock OpenROAD flow on
thembs_cal with both Liberty corners, slow at 1.08 V and 125 C and fast at
1.32 V and -40 C, a 5 % derate and 50 ps of setup and hold margin. Synthesis
reads the RTL through read_slang, and a step after it replaces the RTL's
latch and AND with the kit's clock-gating cell sg13g2_lgcp_1, which the kit
marks dont_use, so the flow keeps it but never resizes it. The SDC takes clk
at 500 ns and osc_clk at 3.5 ns, below the fastest period of about 4.5 ns that
the oscillator is to reach (its fastest load at fast), and abc aims at the same
3.5 ns. The Gray counts cross into clk with no hold check and a maximum delay
of one oscillator period.

.. list-table::
   :header-rows: 1

   * - run
     - slack slow (ns)
     - slack fast (ns)
     - routing violations
   * - ``make flow``
     - 0.256 (hold)
     - 0.108 (hold)
     - 0

Both corners are bound by hold, at fast on a synchroniser's first stage. The
worst setup slack is 0.43 ns at slow on the 14-bit oscillator counter
(3.15 ns from rise_binary[0] to rise_binary[13]), against 3.41 ns when
osc_clk was taken at 6.5 ns. The block holds 205 flip-flops in 1,688 cells and
ends at 42 % utilisation. The flow took 195 s of wall time and 306 s of CPU
on two cores (``make flow``). The router's count is the only DRC figure, since
no KLayout DRC or LVS was run on it.

The reset test (scripts/logic_reset.py) asserts rst_n 200 times at seeded
points, on and between clk edges, against normal, slow, dead, runaway and
dying oscillators. It found no unknown output and no wrong reset value, while
the planted case that leaves cal_fault out of the reset branch gives 4,567
failures. Its slow and runaway oscillators are drawn from the logic's own
plausible bounds, 1.1 to 5 times the longest period and 0.15 to 0.9 times the
shortest.

Core layout
-----------

``make layout`` draws the core (scripts/layout_core.py) as nine tiles in a row,
186 by 83 µm (15,405 µm² bounding box, doc/layout_core.png). Each tile holds one
piece of every group, stacked with the smallest at the bottom: slices of 1, 2,
4, 8, 16 and 63 units, each over its own MOSCAP units. The middle tile is the
replica and the four tiles on each side are the array, so every array group is
eight pieces equal to the replica's piece and its centroid falls on the
replica's in both directions. Each reference is split into two halves in the
order ref0, ref1, replica, ref1, ref0, so each pair is centred on the replica
in x. Their bottoms line up with the lowest slice, so that the three oscillator
loads leave from the same height.

Every unit is the kit's plain nmos cell, as the schematic simulates it. The
units sit on a 1.2 by 1.7 µm grid. Every free place next to an active unit
holds a dummy with gate, source, drain and bulk on vss, which rings each piece
and closes both ends of the row, and every tile has a column of substrate ties.
Each row of a piece has a Metal2 gate line, joined by a Metal2 strap and a via
stack under the slice's centre to the piece's Metal5 bottom plate, and by a
Metal4 line to a Metal3 bus per group below the tiles (array) or to the port
(replica). A Metal1 gate line, tried first, doubled the gate's wiring to vss,
and rows 1.5 µm apart put the next row's vss rail 0.22 µm from the gate pads,
which added 9 % to gate_base's wiring against the 1.7 µm rows.
Top plates join through a TopMetal1 spine in each tile, and the array's spines
meet in the rf bus along the top edge. The replica and the four reference halves
drop TopMetal1 stubs to three TopMetal2 straps of equal length and width below
the row. Of the three strap orders extracted, the one drawn loads the three most
nearly alike.

Splitting the slices adds perimeter, so the schematic lists the pieces as drawn.
This keeps every group's capacitance within 0.2 % of the single slice, with
0.6 to 4.6 % less area. The wire estimates (cwire) left the core's schematic,
because lvs refuses ideal elements. They now sit beside the core in the analog
top level and in the decks that hold the core, with the values that set the
sizes, until the extracted core replaces the schematic in the models
configuration.

``signoff run signoff/thembs_core.toml`` passes drc, lvs and pex. Lvs matches
the 846 units and the slices after parallel devices are merged and the 658
shorted dummies dropped. No device in the extracted netlist carries rfmode=1,
and the drawn_branch bench finds no RF cell in the layout. The planted fault
replica_slice_small (rep_trim4 drawn 0.12 µm narrower and shorter) is caught by
lvs. The table gives the extracted capacitance per net, from Magic on the drawn
core. Totals include the coupling to every other net.

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - to vss (fF)
     - total (fF)
   * - rf
     - 21.8
     - 40.8
     - 69.5
   * - replica
     - 2.0
     - 8.5
     - 14.3
   * - ref0
     - 2.0
     - 6.1
     - 11.3
   * - ref1
     - 2.0
     - 6.2
     - 10.3
   * - gate_base
     - 25.2
     - 156.4
     - 215.5
   * - gate_trim0 to gate_trim4
     - 0.4 to 6.4
     - 17.9, 15.9, 22.9, 31.6, 50.2
     - 31.4, 45.6, 68.0, 94.0, 134.9
   * - rep_base
     - 3.15
     - 19.6
     - 26.7
   * - rep_trim0 to rep_trim4
     - 0.05 to 0.8
     - 1.5, 1.5, 2.4, 3.5, 6.0
     - 4.4, 6.8, 9.2, 11.9, 16.7

To vss alone the wiring is 1.9 (rf) to 45 (gate_trim0) times the estimates
that set the sizes, so the drawn core sits off centre, and the smaller groups
of the replica are not one eighth of the array's in wiring. Two benches judge
the extracted core. core_reactance takes rf through the core alone to vss at
915 MHz, gates held through 1 MΩ. drawn_branch puts the extracted core into the
analog top level without its wiring estimates, with every MOSCAP given the
model flag of the cell that the layout draws (found as the kit's LVS finds RF
cells), and runs .ac at all 32 codes. The figures below are from the clean
``signoff run signoff/thembs_core.toml`` on this revision (extracted core).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - row
   * - X0 / X1 at code 16, core alone (Ω)
     - -257.6 / -189.0
     - -260.3 / -191.6
     - -254.5 / -186.5
     - -309 to -291 / -206 to -194
   * - mean, code 16 less code 0 / code 31 less code 16 (Ω)
     - 19.6 / 13.8
     - 19.6 / 13.8
     - 19.6 / 13.8
     - at least 25 each
   * - r0 / r1 at code 16, core alone (Ω)
     - 0.253 / 0.179
     - 0.256 / 0.179
     - 0.254 / 0.188
     - 0.3 to 3 each
   * - X0 / X1 at code 16, analog top level (Ω)
     - -253.5 / -186.8
     - -256.1 / -189.4
     - -250.2 / -184.3
     - printed
   * - best separation over the codes, analog top level
     - 0.675
     - 0.676
     - 0.668
     - at least 0.6
   * - best absorbed fraction of the worse state, analog top level
     - 0.798
     - 0.815
     - 0.782
     - at least 0.75

The extracted core's mean sits above the centre even at code 0 (by 7 Ω at tt,
core alone), so its best figures come from code 0, where the half-swing is
about 40 Ω. The
losses miss their floor of 0.3 Ω, which was set to catch a lost RF model. The
plain cell's model has no gate, bulk or channel resistance (see Unit
characterisation). The slices and units must still be sized again against the
extracted wiring before the models configuration takes the extracted core.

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

More timing current
   With twelve copies of iref instead of seven the C_ref0 period fell to
   9.07 ns at slow and 6.12 ns at tt, and the references' slope promised more
   counts per LSB, but with the array's holds on the replica its timed LSB
   step fell faster than the period. From code 16 to 17 it read 0.37 and
   0.47 fF in state 0 and state 1 at tt, against 0.70 and 0.89 fF at seven
   copies, so the osc bench read 7.9 and 9.6 counts per LSB at slow and tt
   (10.0 and 12.8 at seven copies), and the load swing grew to 0.71 V at slow.
   Once the replica's holds no longer set its timed LSB (design review R10),
   the current rose to ten copies (see Count window). Twelve copies were
   tried on the whole bench too, and the trim bench's reference deck then
   took 105,305 time points and 640 s of CPU at tt on a loaded machine, 57 %
   more points than at seven copies, which ten runs of the trim bench in CI
   cannot afford.

Inverter pair comparator
   Two skewed inverters (thresholds about 0.62 and 0.54 V at tt), each followed
   by a gain inverter, set a NAND latch. The load swing fell to 0.13 V at tt,
   but an inverter biased at its threshold is a gain of about 6 behind a high
   output resistance, so each stage lagged the slow ramp by its own RC. The
   fixed share was 47 % at tt, and at slow the C_ref0 period was 25 ns with a
   0.28 V swing.

Preamplifier ahead of the Schmitt trigger
   An inverter between sense and the Schmitt trigger cut the swing to 0.14 V at
   tt, but its output lagged the load by about 1 ns and the fixed share rose to
   73 %. A latch with weak keepers in place of the Schmitt trigger read 47 %.

Charge kick against the comparator's delay
   A cap_cmim from a node that switches at each reversal onto the load side of
   the current gates steps the load back by a fixed charge, which cancels a
   fixed delay. On the trimmed deck at seven copies about 10 fF brought the
   share at tt from 38 to 25 %, but the kick grows with the supply while the delay is longest at slow
   (30 % there), and at fast a kick of the order of the hysteresis made the
   period erratic (-1 % and 25 % for two neighbouring sizes). It was not kept.

Schmitt trigger on each load
   A Schmitt trigger of the present size on each of the three loads, with no
   sense gates and their outputs picked by kit NAND gates, takes the sense
   gates' lag out: at slow the shared sense node lagged a falling load by up
   to 0.1 V, because both halves of a sense gate are nearly off at mid-rail
   there. On the trimmed deck (seven copies, schematic) the fixed share read
   38.9, 34.2 and 39.1 % at tt, slow and fast, no better, because each load
   then carries a trigger's input capacitance and the NAND gates add a stage.
   Twice the trigger's width read 43.7, 37.7 and 44.4 %.

Narrower hysteresis
   Feedback devices 0.5 µm long cut the Schmitt trigger's hysteresis at tt and
   fast far more than at slow (166, 311 and 92 mV at tt, slow and fast against
   282, 367 and 245 mV, on a ramp of 1 µs from vss to vdd), so the slow period
   grows against the fast one, and a C_ref0 period near 8.5 ns at slow would
   put fast below 4.5 ns.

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
   the array's. The first cut enlarged C_ref0 and C_ref1 by the excess read at
   tt. They are now sized to the replica's periods at the code that centres
   the array at tt, which takes in the excess at tt only. At code 16 the
   replica then reads 0.7 LSB below the references at slow and 8 LSB above
   them at fast, so the case stays open (see the design review, C2).

Oscillator time step
   The first cut's oscillator stopped the transient with 'timestep too small'
   at its first flip with steps of 0.2 ns or more. The steered oscillator did
   too at 0.25 ns inside the whole circuit on an earlier revision. The present
   circuit runs there, but only under the trtol of 1 that XSPICE sets, and at
   no fewer points than at 0.1 ns. The cause is the kit's PSP model as ngspice loads it, which has no iteration limiting
   and whose charges sit below the default chgtol (see Cost of the calibrated
   run). The benches that run the oscillator keep 0.1 ns steps.

Switched timing current
   The first cut switched its timing current off at each reversal. The idle
   source's drain swung to the rail, and its charge was dumped into the load
   at the next reversal, a step that fed straight back into the comparator.
   The source and the sink now always conduct and are steered into dump
   diodes near the middle of the triangle.

Drivers without a reference current
   With iref open the logic falls back to code 16 with cal_fault as designed,
   but the drivers' edge and hold currents mirror iref as well, so the base
   gate was not driven and 10 of 20 FM0 half-bits were wrong (``make
   iref-open``). thembs_bias now feeds its reference diode from a long PMOS
   of about 1 µA (0.73 to 1.16 µA over tt, slow and fast, from an operating point of
   the device alone) through a switch that cal_fault closes, so the source is
   off in normal operation. The run then ends with code 16, cal_fault and no
   wrong half-bit (tt, schematic, 503 s of CPU). It stopped with 'timestep
   too small' at 0.5 ns steps where the drivers wake and pull the floating
   gates to their rails, so this run keeps 0.2 ns steps.

Trim bench at the default trtol
   The trim bench ran at ngspice's default trtol of 7 while the calibrated
   bench runs at 1, and the replica's period moved by up to 0.7 % between
   them, so the trim bench read 7.8 counts more on the replica in state 0 at
   tt. Its timing decks and the osc bench now set trtol = 1. Under it the osc
   bench read 10.5, 8.3 and 13.6 counts per LSB at tt, slow and fast, so slow
   missed the floor of 8.5. The Schmitt trigger's PMOS feedback at the kit's
   minimum width brought them to 11.5, 9.7 and 14.2 (see Oscillator).

Co-simulation stop in the FM0 pattern
   At slow on 7d234b7's circuit the calibrated transient stopped at 92.126 µs,
   four half-bits into the pattern, where d_cosim reported 'XSPICE time is
   behind vtime' with both times equal, at an fm0 edge. The earlier runs at
   tt, slow and fast printed the same message nine times at that instant and
   went on, so the bench can stop there by chance. The clk source has an edge
   every 250 ns from 125 ns, and the pattern began at 89 µs, so every eighth
   fm0 edge fell on a clk edge (92.125 µs is the fourth half-bit), and both
   input bridges handed d_cosim an event at the same instant. The pattern now
   starts 15.625 ns later. Its edges step by 31.25 ns against the clk's every
   half-bit, so each stays at least 15.6 ns from a clk edge, which a test
   checks. The bench now also fails when ngspice reports a stopped transient
   or the waveform ends before the stop time.

Operating point of the .ac deck
   With the narrower PMOS feedback the trim bench's .ac deck at tt failed its
   operating point at code 12 in state 1. Gmin stepping, source stepping and
   the transient start all failed, with a singular matrix at an internal node
   of a replica MOSCAP. The deck now sets rshunt = 1e12, 1 TΩ from every node,
   which converges there and leaves state 0 at code 12 unchanged to six
   digits (52.1096 - j303.517 Ω at the bench's antenna).

Power bench step
   With the base group split into eight instances the power bench stopped
   with 'timestep too small' at 7.25 µs on the supply's branch at 2 ns steps,
   where the base gate toggles. It runs at 0.5 ns (3.17 µW at tt).

Input bridge with two thresholds
   The calibrated bench's input bridge had thresholds at 0.4 and 0.6 of vdd.
   An input caught between them at a time point reached the logic as an
   unknown level, and Icarus takes both 0 to x and x to 1 as a rising edge.
   Such an edge counted twice on osc_clk and clocked the logic twice on clk,
   so windows lost cycles at random and the search drifted with the step
   size. With an ideal 86 MHz osc_clk and no analog top level the logic ended
   83.6 µs after release at 0.1 ns steps and 76.1 µs at 0.5 ns. With one
   threshold at vdd/2 the same deck ends at 86.1 µs (the Icarus test gives
   86.25 µs and releases reset a quarter cycle earlier) and every window reads
   1034 or 1035 counts, all at G = 12. The bench now prints the logic's window
   counts. At G = 8 the same deck ends 62.13 µs after release and every window
   reads 689 or 690 counts.

Wiring of the drawn core
   The core was sized with 0.05 fF of gate wire per unit and 21.8 fF on rf. The
   drawn core carries 153 fF on gate_base and 41 fF on rf to vss, and 10 to
   46 fF between neighbouring gate groups, so the extracted core reads
   X0 = -271.7 Ω and X1 = -194.2 Ω at code 16 and trims 22.5 Ω down and 15.6 Ω
   up (tt, core_reactance). Gate lines on Metal2 instead of Metal1 cut
   gate_base from 233 to 153 fF, and the smallest groups at the bottom of each
   tile cut the coupling of gate_trim0 to gate_trim1 from 83 to 10 fF. The rest
   needs the slices and units sized again against the extracted wiring, and
   stands in signoff/pending.

RF model on the plain cell
   Every MOSCAP carried rfmode=1, the model of the kit's RF cell, while the
   layout drew the plain nmos cell. Lvs cannot see the flag, and the
   extracted netlist took it over by gate net, so every figure described a
   device that the layout did not hold. Simulated as drawn (drawn_branch,
   extracted core, a1fb332) the branch read X0 = -400.4 Ω and X1 = -342.3 Ω
   at code 16 and at best 0.244 of separation at tt. Drawing the RF cell was
   tried first. The kit's rfnmos has no source or drain contacts below
   0.3 µm, and its smallest contacted finger gives 0.630 / 1.788 fF plus
   0.54 to 1.23 fF of ring wiring in Magic's extraction, which leaves a
   centred branch 32 to 34 Ω of half swing and 0.58 to 0.60 of separation by
   hand. The units are now the plain cell with the plain model, sized for the
   capacitance that the RF model gave. A first size, w=0.47 µm and
   l=0.4 µm over 2.25 fF slices, rose by 11 % at +0.1 V at fast against
   3.5 % at l=0.28 µm, the timed state-0 replica fell 155 counts short over a
   whole window at fast, and the trim bench's walk grew to codes 4 to 15 and
   ran out of time. At l=0.28 µm with the old slices the extracted branch
   absorbed 0.738 at fast. Slices 6 % smaller, rows at 1.7 µm and each
   slice's via stack under its centre brought that to 0.782.

Base high-side hold on the plain unit
   The plain unit leaks 0.63 nA at 1.32 V and 85 C, seven times the RF
   model's figure, and the base's 504 units drew more than the base driver's
   single 0.25 µA high-side hold. In state 1 the gate sagged from 1.319 to
   1.273 V and the settle row read 5.24 % at fast. Two holds read 3.07 % and
   four 1.62 % (settle, schematic). The base driver takes four.

One replica low-side hold on every group
   On the plain unit, with one 0.6 nA low-side device on every replica group,
   a whole state-0 window at fast (code 13, schematic) saw the gates of the
   base and of sixteen units rise by about 20 mV/µs to 128 and 168 mV and not
   settle, so the whole-window count drifted away from the search's sample
   and the trim bench's widened walk reached code 10 with a magnitude
   difference of 0.078. Two changes were tried. One device per four units
   settled both gates at 73 and 74 mV within 2 µs at fast, but the sixteen
   devices' drain capacitance put the centred C_ref0 at 77.08 fF against
   74.86 fF built (replica_timed, tt), and the search ended at code 14 with
   0.072 at tt. One device on the array's nlow for the base and the sixteen
   units settled them at 91 and 80 mV within 3 µs at fast and added no
   capacitance, but a whole state-0 window then read 16.0 counts below the
   search's sample at slow and 20.2 on mismatch sample 1 at tt, and the
   widened walks gave 0.059 and 0.064 (a clean-clone CI with that hold,
   stopped before its end). The third attempt took the first one again with
   the references sized for it: one device per four units on every replica
   group (sixteen on the base, four on the sixteen units, two on the eight),
   with C_ref0 and C_ref1 at the 77.07 and 110.78 fF that the timed replica
   bench then centred at tt (built as 77.14 and 110.84 fF). On the trim bench
   of 964f9f9 (by hand, schematic), whose state-1 deck from state 0's
   operating point also widens tt to code 17 on the weak hold (see
   Whole-window drift), tt ended at code 16 with 0.025 (codes 16 and 17),
   slow at code 19 with 0.036 (codes 17 to 19) and fast at code 12 with
   0.075 (codes 10 to 13, absorbed_0 0.757). The state-0 shortfall at
   fast fell from 34.2 to 21.7 counts, but the gates still settle over the
   first two microseconds of the window, after the search's 0.5 µs sample, so
   the walk still reaches code 10. After three recorded attempts the weak
   hold stays on every group, and the fast corner's row stays in
   signoff/pending with its best figure, 0.075.

Long NMOS replica hold
   Scaling the replica's low-side hold by length, as on the high side, did
   not work. At a fixed gate bias the sg13_lv NMOS carried 5.6, 5.7, 4.7, 3.5
   and 2.4 nA at 1, 2, 4, 8 and 16 µm at tt, and at slow the 4 µm device
   carried the most. A 0.15/1 µm diode at 7 nA sat at 35 mV at fast. The low
   side keeps the array's 0.15/0.13 µm device on a weaker bias, the same on
   every group.

Single-device replica hold diode
   A single 0.15/3 µm PMOS diode at 27 nA put 4.8 nA into a 0.15/16 µm copy
   at tt, seven times the one-unit hold we wanted. The diode is now eight such
   devices, which gives 0.69 nA.

Small signal of the oscillator's loads
   The first .ac of the replica and the references with the oscillator in
   place read ref0 at 105.5 fF and ref1 at 134.4 fF instead of 73.2 and
   110.1 fF, and the replica the same in both states. The oscillator parks
   every load that it does not time on a common node through a switch, and
   with osc_en low the replica's base does not follow state. The timed
   replica bench now takes these readings with the oscillator removed and
   osc_en high.

Weak low-side hold after boost
   With the low side at 0.6 nA a gate that leaves boost above its mean comes
   down at that current only, 90 µs for the base over 0.2 V. The osc bench read the
   state-0 base at 62.6 mV with it, against 117 mV with the array's holds,
   but a deck whose triangle started from its lowest point read 212 mV
   against 136 mV (see Replica holds). The start depends on the triangle's
   phase when boost ends, so the holds alone do not settle R11.

Replica spread in state 1
   The timed replica less one eighth of the array should stay within one
   replica LSB (0.54 fF) over codes 4 to 24 in each state. Four attempts are
   recorded in the replica_timed table (see Replica holds). The replica's own
   weak holds brought the state-1 spread from 1.42 to 0.97 fF at tt. The low
   side back on nlow read 0.78 fF and the high side back on pbias 1.41 fF.
   Ten copies of iref read 0.53, 0.96 and 1.24 fF at tt, slow and fast
   (99e0ad2). About 0.36 fF of the spread is the replica drivers' fixed
   capacitance, which does not scale with the group (design review C2), and
   the rest is the timed state-1 replica falling below its own small-signal
   capacitance as more groups are parked high. Loading the array's gates
   with eight times the replica drivers' capacitance is left for the sizing
   against the extracted wiring, and the rows stay in signoff/pending.

State-0 replica gate mean
   The state-0 gate should sit within 20 mV of vss while it is timed. The
   replica's own holds read 62.6, 115.8 and 12.4 mV at tt, slow and fast at
   seven copies of iref, and ten copies read 38.4, 138.2 and 25.2 mV
   (99e0ad2). With the low-side hold removed the driven deck's base sat at
   220 mV (see Replica holds). Every NMOS on the gate conducts exponentially
   below vss and at most its saturated current above, so the mean settles
   near Vt ln(sinh(a)/a) for a ripple of half-amplitude a Vt whatever the
   hold's strength. Only a smaller triangle brings it down, which needs the
   smaller fixed share of the oscillator, and the row stays in
   signoff/pending.

Counts per LSB at slow
   Twelve copies of iref with an 11-cycle window (f7ae4d3) cost 57 % more time
   points in the trim bench's reference deck than seven copies. Ten copies
   with the 12-cycle window (7537685) were chosen from the references'
   periods, which promised 8.8 counts per LSB at slow. The sign-off run on
   99e0ad2 read 7.78 on the timed replica and 6.4 over the trim bench's
   visited spans at slow, and under gear at the 0.05 ns cap the timed
   replica reads 7.77 (f02438d) and the trim bench 4.3 over the span from
   code 18 to 19 (96bc682). A window long enough for the floor at slow (G = 14
   to 16) ends the calibration at 97.5 to 109.5 µs against 100 µs, so the
   window stays at G = 12 and the figure stays in signoff/pending with the
   fixed share.

Trapezoidal rule in the timing decks
   Trap at trtol 7 under the 0.1 ns cap (99e0ad2) cut the trim bench's time
   points by 41 %, but it stopped mismatch samples 1 and 8 and the calibrated
   run at tt with 'timestep too small' at a MOSCAP's internal RF gate node,
   where it rings, and xmu damping did not cure it. The step check then put
   its sums up to 0.75 LSB off at that cap. The timing decks and the
   calibrated bench take gear under a 0.05 ns cap (see Trim bench).

Sampled drift taken as one-sided downward
   The first whole-window shortfall was clipped at zero, since the state-0
   replica reads larger over a window. State 1 reads smaller instead (its
   period falls from 9.27 to 9.24 ns over the window at tt), and at slow state
   0 does too, so the clip left those readings out of the walk. The widening
   now takes each state's shortfall with its sign.

Whole window at the 0.1 ns cap
   A whole-window deck at the 0.1 ns cap, taken against its own first 0.5 µs,
   gave the state-0 shortfall within 0.02 counts of the converged one but read
   state 1 2.8 counts off, because the search samples state 1 after a 0.5 µs
   state-0 window and the logic after 6.5 µs. Putting the search's short
   windows first in the same deck read 6.2 and -2.3 counts against 3.7 and
   -0.3. The deck runs at the search's 0.05 ns cap.

Shorter reference windows in the timed replica bench
   Counting each reference over 0.3 µs instead of 0.5 µs saved 25 s a corner
   but moved the code-16 windows that follow the references by 0.07 fF, since
   a replica's period carries the history of the windows before it. The
   references keep 0.5 µs.

Trim bench's sample in the timed replica bench
   The timed replica bench builds its decks with the trim bench's window plan,
   so the trim bench's shorter replica sample (0.5 µs) reached it too. In the
   clean-clone CI on b7f08aa its spreads read 0.32 / 0.28 fF at tt, 0.61 / 0.44
   at slow and 0.71 / 0.59 at fast in state 0 / 1, against 0.21 / 0.66 at tt on
   f8de7bd with the 1 µs sample. The bench does not take the trim bench's
   whole-window shortfall, so it now keeps its own 1 µs sample.

CI past its two hours
   The first clean-clone CI on the plain unit did not finish within CI's
   7,200 s. On the plain unit a trim run took 2,609 to 3,470 s of CPU and the
   whole circuit at fast ran 21.1 of its 34.5 µs in 60 minutes, and with the
   timed replica bench and the 4.3 µs osc deck the sign-off held about
   55,000 s of CPU for 8 cores, with the cap_cmim trim runs starting last.
   The search's decks at the 0.1 ns cap took only 20 to 26 % less CPU than at
   0.05 ns (fast code 13, slow code 20, by hand), since they are then held by
   the truncation error and take more iterations a point. The timed replica
   and the oscillator's timing now run outside CI, the trim bench's whole
   windows take two decks side by side, its search times ahead on idle cores,
   and the core's sign-off runs beside the models' (see CI's budget). With
   eight runs at once a clean-clone CI still started the cap_cmim trim runs at
   84 minutes, on course for about 118. With two runs more than cores they
   had not started at 73 minutes, so CI started every run at once, with the
   trim bench's decks at nice 5. The CI of that submission stopped the trim
   run at fast at its 115-minute time-out, and the flow at its 10-minute
   time-out, since the flow then shared the machine with every other run.
   The trim bench now leaves the array out of its timing decks, and the flow
   has 40 minutes. References over 0.3 µs instead of 0.5 µs read within 0.14
   counts at tt, slow and fast on the same waveforms, but they moved the
   state-0 sample of code 16, which follows them in the references' deck, by
   1.7 counts at tt, and the widened walk there then reached code 17 with a
   magnitude difference of 0.025 (trim, by hand, schematic), so the
   references keep 0.5 µs, as in the timed replica bench. A shorter state-1
   deck widened tt the same way (see Whole-window drift). Neither cut would
   have brought the sign-off within two hours at this machine's rate (see
   CI's budget).
