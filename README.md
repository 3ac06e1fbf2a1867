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
model or the RTL where the table says so. The MOSCAP units are the kit's plain
nmos cell, simulated with its plain model as drawn (design review R21). Unless
the run column names another, the whole-circuit, trim, model and flow figures
come from the clean-clone CI on 1935ec1 (`bash .ci/run` with the locked limits
beside it, on 8 cores), and the settle, power, osc and core figures from the
clean-clone CI on 957aae8, whose decks 1935ec1 did not change. For CI's
budget the trim bench there takes a 0.4 µs replica sample and whole-window
decks that simulate 3 µs of state 0, with a parabola through the frequency
for the rest, and 2 µs of state 1, and the whole circuit's CI run takes the
trapezoidal rule (design notes, CI's budget).

| figure | limit | value | run |
|---|---|---|---|
| whole circuit, FM0 half-bits wrong after reset and calibration | 0 | 0 at tt, 0 at slow and 0 at fast (codes 16, 21 and 13 under trap) | whole_circuit (G = 2), schematic |
| whole circuit, cal_done after the synchronised release | 27 + 12G clk cycles | 51 cycles at G = 2, every corner; each of the 12 window counts equals the osc_clk edges in the waveform | whole_circuit, schematic |
| separation after calibration | ≥ 0.6 | 0.776 (tt), 0.763 (slow), 0.789 (fast) | trim, schematic |
| magnitude difference after calibration | ≤ 0.05 (stretch 0.02) | 0.025 (tt, codes 16 and 17), 0.036 (slow, codes 18 to 20), 0.075 (fast, codes 10 to 13), missed at fast; misses on the extracted core, where no code reaches it (at least 0.176, 0.136 and 0.225 at tt, slow and fast, at code 0) | trim, schematic; drawn_branch's .ac, extracted core, clean-clone CI on 957aae8 |
| magnitude difference, 8 mismatch samples at tt | ≤ 0.05 | 0.016 to 0.102 (codes 13 to 20), samples 2 (0.072), 4 (0.102) and 5 (0.065) missed | trim, schematic |
| magnitude difference at the reset code 16 | printed | 0.002 (tt), 0.059 (slow), 0.073 (fast) | trim, schematic |
| absorbed fraction, state 0 / state 1 | ≥ 0.75 | 0.810 / 0.802 (tt), 0.808 / 0.805 (slow), 0.757 / 0.805 (fast) | trim, schematic |
| calibration time | ≤ 100 µs | 86.25 µs at every corner and sample | trim, thembs_cal in Icarus on transistor periods |
| whole-window shortfall, state 0 / state 1 | printed | 3.5 / -1.4 (tt), 9.5 / -3.4 (slow), 33.4 / 4.8 (fast) counts | trim, schematic |
| cap_cmim corners, separation / magnitude difference / absorbed fractions | printed | 0.820 / 0.385 / 0.575 and 0.917 (cmim_low, codes 4 to 6), 0.689 / 0.362 / 0.958 and 0.700 (cmim_high, codes 26 and 27); the slices and the reference move together, which calibration cannot remove | trim, schematic |
| MOSCAP gate error 78 ns after an edge | ≤ 5 % | 0.199 (tt), 0.033 (slow), 1.62 % (fast) | settle, schematic |
| power at 640 kb/s, 1.2 V, 27 C | ≤ 6 µW | 3.14 µW | power, schematic |
| oscillator start-up | ≤ 2000 ns | 33.9 (tt), 46.4 (slow), 26.9 ns (fast) | osc, schematic |
| model against transistors, separation | ≤ 0.03 | 0.0007 at tt, slow and fast | model, model and schematic |
| logic bench around the model / reset test | 0 failures | 0 / 0 | logic_bench, logic_reset, RTL |
| slack at slow / fast, 5 % derate | ≥ 0 ns | 0.259 / 0.109 ns | flow, routed thembs_cal |
| routing violations | 0 | 0 | flow |
| core X0 / X1 at code 16 | -309 to -291 / -206 to -194 Ω | -257.6 / -189.0 Ω at tt, both missed | core_reactance, extracted core, plain unit, clean-clone CI on 957aae8 |
| core trim range about code 16 | ≥ 25 Ω each way | 19.6 down, 13.8 up at tt, missed | core_reactance, extracted core, plain unit, clean-clone CI on 957aae8 |
| core r0 / r1 at code 16 | 0.3 to 3 Ω | 0.253 / 0.179 Ω at tt, missed; the plain cell's model has no gate, bulk or channel resistance | core_reactance, extracted core, plain unit, clean-clone CI on 957aae8 |
| best separation over the 32 codes, units as drawn | ≥ 0.6 | 0.675 (tt), 0.676 (slow), 0.668 (fast) | drawn_branch, extracted core in the analog top level, plain unit, clean-clone CI on 957aae8 |
| best absorbed fraction of the worse state over the 32 codes, units as drawn | ≥ 0.75 | 0.798 (tt), 0.815 (slow), 0.780 (fast) | drawn_branch, extracted core in the analog top level, plain unit, clean-clone CI on 957aae8 |
| timed replica less one eighth of the array, spread over codes 4 to 24, state 0 / 1 | one replica LSB (0.54 fF) | 0.20 / 0.82 fF at tt, missed in state 1; slow and fast not run on the plain unit | replica_timed, `signoff sim` by hand, plain unit, schematic, outside CI |
| counts per LSB over the logic's window, timed replica | ≥ 8.5 | 10.9 at tt; slow and fast not run on the plain unit | replica_timed, `signoff sim` by hand, plain unit, schematic, outside CI |
| state-0 replica gate while timed, mean above vss | 20 mV | 45.7 (tt), 135.3 (slow), 11.8 mV (fast), missed at tt and slow | the former 4.3 µs osc deck, now osc_timing, `signoff sim` by hand, plain unit, schematic, outside CI |
| oscillator's load-independent share of the period | ≤ 20 % | 39.7 (tt), 33.4 (slow), 40.0 % (fast), missed | the former 4.3 µs osc deck, now osc_timing, `signoff sim` by hand, plain unit, schematic, outside CI |
| product-length calibration, first window count (ref0) | printed | 1669 (tt), 1121 (slow), 2218 (fast); stopped there | `make calibrated` on 201ea53, schematic |

On the plain unit the trim bench misses the magnitude difference at fast.
There the state-0 gates of the replica's base and sixteen units drift upward
over a whole window under their weak low-side hold, and the whole window's
shortfall widens the walk by several codes. Of three stronger holds tried,
two moved the other corners off, and the third, with the references centred
again, left fast at the same 0.075 (design notes, One replica low-side hold
on every group). Three of the eight mismatch samples miss the same limit, at
0.065 to 0.102. The oscillator's fixed share of the period is still 33 to
40 %, the state-0 replica gate still rides the oscillator's triangle above
vss (design review R11), and the count window stays at 12 cycles. The
design notes give these runs and the attempts. Every row not met yet, and
every part of the specification not built yet, is listed with its reason in
`signoff/pending`, which CI prints.

### CPU per CI bench

Each run holds one ngspice thread, and the trim bench adds decks on idle
cores (design notes, CI's budget). The figures are the command benches' own
cpu_s in the clean-clone CI on 1935ec1, which ran every run at once on 8
cores, and, where the table says so, the earlier CI of 6c7ae64's circuit and
benches.

| bench | runs in CI | CPU per run (s) |
|---|---|---|
| whole_circuit (command, trap) | tt, slow, fast | 3,858, 3,617, 4,478 |
| trim (command) | tt, slow, fast, 8 mismatch samples, cmim_low, cmim_high | 2,235, 2,608, 3,081; samples 2,213 to 3,406; 2,428, 2,222 |
| osc (deck, wall, 6c7ae64) | tt, slow, fast | 146, 142, 184 |
| settle (deck, wall, 6c7ae64) | tt, slow, fast | 24, 27, 37 |
| power (deck, wall, 6c7ae64) | tt | 161 |
| model (command, 6c7ae64) | tt, slow, fast | 14, 15, 12 |
| drawn_branch (command, core's sign-off, 6c7ae64) | tt, slow, fast | 349, 412, 280 |
| flow (command, wall, 6c7ae64) | one | 596 |
| logic_bench, logic_reset (command, wall, 6c7ae64) | one each | 3, 8 |

A trim run simulates 14.7 to 21.2 µs at about 160 s of CPU per µs. The CI
on 1935ec1 ended green after about 108 minutes, the models' sign-off in
6,349 s, with mismatch sample 2 last, whose widened walk reached code 13.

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
and the code under trial. It is 34.5 µs of simulated time at about 110 s of
CPU per µs, about an hour on one core (3,876 s at tt in the clean-clone CI of
6c7ae64's circuit and benches).

`make calibrated` runs the product-length calibration, the whole circuit with
the logic's 12-cycle window at the 0.05 ns step cap, at tt, slow and fast in
parallel from calibrated/thembs_calibrated.toml, and prints each corner's
window counts as they come. A corner is 105.6 µs at about 100 s of CPU per µs,
three to four hours on one core, so CI never runs it. `make trim` runs the trim
bench at the typical corner (about 40 minutes), `make iref-open` the whole
circuit with iref open (5 minutes), `make model` the model bench (1 minute),
`make osc`, `make settle` and `make power` the deck benches, `make flow` the
OpenROAD flow of the logic (4 minutes), `make layout` the core's GDS,
`make core` its drc, lvs, pex and reactance rows (10 minutes),
`make replica_match` the replica against the array, `make replica_timed` the
timed replica against one eighth of the array (about 30 minutes), and
`make logic-bench` and `make logic-reset` the logic's own benches in Icarus.
`make replica` runs the timed replica and the oscillator's timing deck at tt,
slow and fast from replica/thembs_replica.toml, which CI does not run.

Run the tests (the benches' measurement code, the reflection script, the model
fit, the FM0 measurement and the calibration logic in Icarus):

    make test

`bash .ci/run` installs what it needs, runs the tests, draws the core and
then runs `signoff run` on signoff/thembs_core.toml and on the whole
configuration, signoff/thembs.toml, side by side.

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
| replica/ | the timed replica's and the oscillator timing's own configuration, run by `make replica` and never by CI |
| doc/ | design review, design notes and the core's layout plot |
