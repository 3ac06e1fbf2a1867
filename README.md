# THEMBS

THEMBS is a self-calibrating PSK backscatter modulator for a passive UHF tag in
IHP SG13G2. A capacitive branch in series with the tag's 50 Ω rectifier switches
between -300 Ω (state 0) and -200 Ω (state 1), symmetric about the conjugate of
the 50 + j250 Ω antenna, so the reader sees two reflections of equal magnitude
about 0.8 apart. The branch is an array of sg13_lv NMOS MOSCAP units, each under
its own cap_cmim slice and driven by a current-starved inverter. At reset a
relaxation oscillator times a 1/8 replica of the array against a cap_cmim
reference pair, and a successive-approximation search in SystemVerilog parks
five binary trim groups until the mean reactance is centred. The array then
follows the FM0 stream at its pin.

```
 fm0 ─►┌──────────────┐ state ┌──────────┐ gates ┌───────────────────────────┐  rf
 clk ─►│ thembs_cal   │──────►│ drivers  │──────►│ core: base + 5 trim groups│──── antenna
rst_n─►│ SAR, Gray    │ trim  │ 6 array  │       │ 1/8 replica, cap_cmim     │     + 50 Ω
       │ counters     │──────►│ 6 replica│──────►│ slices, C_ref0, C_ref1    │
       │              │ boost └──────────┘       └───────────────────────────┘
       │              │ osc_en, osc_sel              replica, ref0, ref1 │
       └──────────────┘◄─────── osc_clk ──── thembs_osc ◄── thembs_bias ◄── iref
```

## Results

The calibration is judged on transistor periods. The trim bench times every
load that the search visits at the converged step, thembs_cal itself decides
on those periods in Icarus, and the array's .ac gives the figures, worst over
every code that one count per window and each state's measured whole-window
shortfall can reach. The whole circuit, transistors and logic together, runs
every phase of the logic with its count window shortened to two clk cycles
and then follows an FM0 pattern. The product-length run (`make calibrated`)
ties the two together outside CI and has not yet been run to its end on this
revision.

The core is drawn and passes drc, lvs and pex in `signoff run
signoff/thembs_core.toml`, whose rows judge the extracted core alone. The
models configuration still simulates the core's schematic with the top level's
wiring estimates, so every other figure is from the schematic, or from the
model or the RTL where the table says so. Unless the run column names another,
the figures come from the clean-clone CI run on b7f08aa (`bash .ci/run` with
the locked limits beside it, 83 minutes on 8 cores).

| figure | limit | value | run |
|---|---|---|---|
| whole circuit, FM0 half-bits wrong after reset and calibration | 0 | 0 at tt, slow and fast | whole_circuit (G = 2), schematic |
| whole circuit, cal_done after the synchronised release | 27 + 12G clk cycles | 51 cycles at G = 2, every corner; each of the 12 window counts equals the osc_clk edges in the waveform | whole_circuit, schematic |
| separation after calibration | ≥ 0.6 | 0.777 (tt), 0.768 (slow), 0.793 (fast) | trim, schematic |
| magnitude difference after calibration | ≤ 0.05 (stretch 0.02) | 0.018 (tt, codes 13 and 14), 0.018 (slow, code 17), 0.044 (fast, codes 8 and 9) | trim, schematic |
| magnitude difference, 8 mismatch samples at tt | ≤ 0.05 | 0.015 to 0.079 (codes 10 to 16), samples 4 (0.055) and 8 (0.079) missed | trim, schematic |
| magnitude difference at the reset code 16 | printed | 0.068 (tt), 0.005 (slow), 0.154 (fast) | trim, schematic |
| absorbed fraction, state 0 / state 1 | ≥ 0.75 | 0.800 / 0.798 (tt), 0.821 / 0.805 (slow), 0.770 / 0.804 (fast) | trim, schematic |
| calibration time | ≤ 100 µs | 86.25 µs at every corner and sample | trim, thembs_cal in Icarus on transistor periods |
| whole-window shortfall, state 0 / state 1 | printed | 3.7 / -0.3 (tt), -0.3 / -0.7 (slow), 25.6 / -0.2 (fast) counts | trim, schematic |
| cap_cmim corners, separation / magnitude difference / absorbed fractions | printed | 0.826 / 0.363 / 0.581 and 0.919 (cmim_low, code 2), 0.685 / 0.376 / 0.961 and 0.691 (cmim_high, codes 24 and 25); the slices and the reference move together, which calibration cannot remove | trim, schematic |
| MOSCAP gate error 78 ns after an edge | ≤ 5 % | 0.092 (tt), 0.033 (slow), 0.79 % (fast) | settle, schematic |
| power at 640 kb/s, 1.2 V, 27 C | ≤ 6 µW | 3.21 µW | power, schematic |
| oscillator start-up | ≤ 2000 ns | 33.9 (tt), 46.4 (slow), 26.9 ns (fast) | osc, schematic |
| model against transistors, separation | ≤ 0.03 | 0.0017 (tt), 0.0015 (slow), 0.0019 (fast) | model, model and schematic |
| logic bench around the model / reset test | 0 failures | 0 / 0 | logic_bench, logic_reset, RTL |
| slack at slow / fast, 5 % derate | ≥ 0 ns | 0.259 / 0.109 ns | flow, routed thembs_cal |
| routing violations | 0 | 0 | flow |
| core X0 / X1 at code 16 | -309 to -291 / -206 to -194 Ω | -271.7 / -194.2 Ω at tt, both missed | core_reactance, extracted core |
| core trim range about code 16 | ≥ 25 Ω each way | 22.5 down, 15.6 up at tt, missed | core_reactance, extracted core |
| core r0 / r1 at code 16 | 0.3 to 3 Ω | 1.11 / 0.65 Ω at tt | core_reactance, extracted core |
| timed replica less one eighth of the array, spread over codes 4 to 24, state 0 / 1 | one replica LSB (0.54 fF) | 0.21 / 0.66 (tt), 0.44 / 0.89 (slow), 0.69 / 0.88 fF (fast), missed in state 1 and at fast in state 0 | replica_timed, `signoff sim` by hand on 12a4a7c, schematic |
| counts per LSB over the logic's window, timed replica | ≥ 8.5 | 11.6 (tt), 7.77 (slow), 14.8 (fast), missed at slow | replica_timed, `signoff sim` by hand on 12a4a7c, schematic |
| state-0 replica gate while timed, mean above vss | 20 mV | 38.4 (tt), 138.2 (slow), 25.1 mV (fast), missed | osc, schematic |
| oscillator's load-independent share of the period | ≤ 20 % | 39.7 (tt), 33.4 (slow), 39.8 % (fast), missed | osc, schematic |
| product-length calibration, first window count (ref0) | printed | 1669 (tt), 1121 (slow), 2218 (fast); stopped there | `make calibrated` on 201ea53, schematic |

At fast the trim bench's widened set is codes 8 and 9, but the whole circuit's
product-length run on the same circuit (2db8dd2, under the trapezoidal rule at
the 0.1 ns cap) ended at code 6 with a magnitude difference of 0.094, so the
fast corner's calibration stays open in `signoff/pending` until `make
calibrated` has run there. The oscillator's fixed share of the period is still
33 to 40 %, the state-0 replica gate still rides the oscillator's triangle
above vss (design review R11), and the count window stays at 12 cycles. The
design notes give these runs and the attempts. Every row not met yet, and
every part of the specification not built yet, is listed with its reason in
`signoff/pending`, which CI prints.

### CPU per CI bench

Each run holds one ngspice thread. The figures are from the CI run on b7f08aa
above, beside seven other runs: the command benches' own cpu_s, and for the
deck benches the wall time of the run.

| bench | runs in CI | CPU per run (s) |
|---|---|---|
| whole_circuit (command) | tt, slow, fast | 2,226, 1,943, 2,593 |
| trim (command) | tt, slow, fast, 8 mismatch samples, cmim_low, cmim_high | 1,874, 1,817, 1,971, 1,625 to 1,793, 1,615, 1,579 |
| replica_timed (command) | tt, slow, fast | 544, 544, 581 with the trim bench's 0.5 µs sample; 811, 841, 887 with its own 1 µs sample, `signoff sim` by hand on 12a4a7c |
| osc (deck, wall) | tt, slow, fast | 296, 309, 364 |
| settle (deck, wall) | tt, slow, fast | 18, 16, 16 |
| power (deck, wall) | tt | 76 |
| model (command) | tt, slow, fast | 9, 12, 8 |
| flow (command, wall) | one | 301 |
| logic_bench, logic_reset (command, wall) | one each | 2, 3 |

The whole CI run took 83 minutes, of which the tests, the core's layout and
its sign-off took about 4, and its three whole_circuit runs ended after about
45 minutes. The two faults ran in 31 s.

## Running it

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice 45 with its Icarus co-simulation, Icarus Verilog,
OpenVAF, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

Install the Python packages and run the main job, the whole circuit at the
typical corner through `signoff sim`:

    python3 -m pip install numpy scipy pytest && make whole_circuit

It resets the analog top level with the logic in co-simulation, runs the
logic's whole sequence with its count window shortened to two clk cycles,
then an FM0 pattern, and checks every window count against the oscillator
edges in its own waveform. While it runs it prints the logic's window counts
from the bench's own log as they come, one line per window with its edge count
and the code under trial. It is 34.5 µs of simulated time at about 70 s of
CPU per µs, about 40 minutes on one core (2,362 s at tt on 5848f31).

`make calibrated` runs the product-length calibration, the whole circuit with
the logic's 12-cycle window at the 0.05 ns step cap, at tt, slow and fast in
parallel from calibrated/thembs_calibrated.toml, and prints each corner's
window counts as they come. A corner is 105.6 µs at about 100 s of CPU per µs,
three to four hours on one core, so CI never runs it. `make trim` runs the trim
bench at the typical corner (about 30 minutes), `make iref-open` the whole
circuit with iref open (5 minutes), `make model` the model bench (1 minute),
`make osc`, `make settle` and `make power` the deck benches, `make flow` the
OpenROAD flow of the logic (4 minutes), `make layout` the core's GDS,
`make core` its drc, lvs, pex and reactance rows (2 minutes),
`make replica_match` the replica against the array, `make replica_timed` the
timed replica against one eighth of the array (about 15 minutes), and
`make logic-bench` and `make logic-reset` the logic's own benches in Icarus.

Run the tests (the benches' measurement code, the reflection script, the model
fit, the FM0 measurement and the calibration logic in Icarus):

    make test

`bash .ci/run` installs what it needs, runs the tests, draws the core and
then runs `signoff run` on signoff/thembs_core.toml and on the whole
configuration, signoff/thembs.toml.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: core, driver, edge timer, bias, oscillator, and the analog top level |
| rtl/ | thembs_cal, the calibration logic |
| model/ | thembs_branch, the Verilog-A model of the port impedance |
| flow/ | the OpenROAD configuration and SDC of thembs_cal |
| benches/ | ngspice decks, the co-simulation wrapper of the logic and the logic's playback of the trim bench's periods |
| scripts/ | the core's layout and its plot, the whole-circuit, trim and model benches with their shared deck pieces, the logic bench, reset test and flow bench, the logic's search rule in Python, the reflection script and the FM0 measurement |
| tests/ | pytest cases and the Icarus test of the logic; test inputs in tests/cases |
| signoff/ | the two configurations (the whole IP, and the drawn core alone), the locked limits and the pending list |
| calibrated/ | the product-length calibration's own configuration, run by `make calibrated` and never by CI |
| doc/ | design review, design notes and the core's layout plot |
