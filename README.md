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

The core is drawn, and passes drc and lvs in `signoff run
signoff/thembs_core.toml`, whose rows judge the extracted core alone. The
models configuration still simulates the core's schematic with the top level's
wiring estimates, so every other figure is from the schematic, or from the
model or the RTL where the table says so. The figures come from `signoff sim`
runs of each bench on this revision, except where the run column names
another.

| figure | limit | value | run |
|---|---|---|---|
| separation after calibration | ≥ 0.6 | not measured in CI | calibrated, stopped by its time-out |
| magnitude difference after trim | ≤ 0.05 | not measured in CI | calibrated, stopped by its time-out |
| magnitude difference, 8 mismatch samples at tt | ≤ 0.05 | 0.003 to 0.079 (codes 10 to 16), samples 4 and 8 missed | trim, sign-off run on f02438d, schematic |
| trim bench, magnitude difference | printed | 0.018 (tt, code 14), 0.042 (slow, code 18), 0.020 (fast, code 9); the array's own centre is at code 13.4, 16.3 and 10.0 | trim at each corner on 96bc682 by hand, and model for the centre, schematic |
| absorbed fraction, each state | ≥ 0.75 | not measured in CI | calibrated, stopped by its time-out |
| MOSCAP gate error 78 ns after an edge | ≤ 5 % | 0.033 to 0.79 % over tt, slow, fast | settle, sign-off run on 99e0ad2 |
| calibration time | ≤ 100 µs | 86.25 µs | logic test, RTL |
| core X0 / X1 at code 16, extracted | -309 to -291 / -206 to -194 Ω | -271.7 / -194.2 Ω at tt, both missed | core_reactance, extracted core |
| core trim range about code 16, extracted | ≥ 25 Ω each way | 22.5 down, 15.6 up at tt, missed | core_reactance, extracted core |
| core r0 / r1 at code 16, extracted | 0.3 to 3 Ω | 1.11 / 0.65 Ω at tt | core_reactance, extracted core |
| eight replicas less the array, code 16 | printed | +15.3 to +16.1 fF over tt, slow, fast | replica_match, schematic |
| timed replica less one eighth of the array, spread over codes 4 to 24, state 0 / 1 | one replica LSB (0.54 fF) | 0.21 / 0.66 fF (tt), 0.44 / 0.89 fF (slow), 0.69 / 0.88 fF (fast), missed in state 1 and at fast in state 0 | replica_timed, sign-off run on f02438d, schematic |
| state-0 replica gate while timed, mean above vss / ripple | 20 mV / printed | 38.4 / 438 mV (tt), 138.2 / 592 mV (slow), 25.2 / 319 mV (fast), missed | osc, sign-off run on 99e0ad2, schematic |
| power at 640 kb/s, 1.2 V, 27 C | ≤ 6 µW | 3.21 µW | power, sign-off run on 99e0ad2 |
| oscillator start-up | ≤ 2000 ns | 26.9 to 46.4 ns over tt, slow, fast | osc, sign-off run on 99e0ad2 |
| model against transistors, separation | ≤ 0.03 | 0.0015 to 0.0019 over tt, slow, fast | model, sign-off run on 99e0ad2 (model and schematic) |
| logic bench around the model | 0 failures | 0 | logic_bench, RTL |
| reset test | 0 failures | 0 | logic_reset, RTL |
| slack at slow / fast, 5 % derate | ≥ 0 ns | 0.259 / 0.109 ns | flow, routed thembs_cal, sign-off run on 99e0ad2 |
| routing violations | 0 | 0 | flow |
| whole circuit, FM0 half-bits wrong | 0 | 0 at slow and fast, tt stopped at 36.3 µs | calibrated, schematic, run by hand on 2db8dd2 under trap at 0.1 ns |
| whole circuit, magnitude difference after calibration | ≤ 0.05 | 0.018 (slow), 0.094 (fast) | calibrated, schematic, run by hand on 2db8dd2 under trap at 0.1 ns |
| whole circuit under gear at 0.05 ns, code from the logic's window counts | the trim bench's code | 14 at tt (trim bench 14), 17 estimated at slow (trim bench 18) | calibrated, schematic, run by hand on 96bc682 (tt) and be4aa44 (slow), stopped before the pattern |

The whole-circuit calibrated run and the trim bench's timing decks take gear
under a 0.05 ns step cap, at which the sums that the search compares move by
at most 0.21 LSB when the cap is halved. The trapezoidal rule at 0.1 ns was
cheaper, but it read up to 0.75 LSB off and stopped three runs on a MOSCAP's
internal gate node. At the 0.05 ns cap a calibrated run costs 10,000 to
14,000 s of CPU, against the bar of 4,500 s, and no step setting, model build
or cut of the bench's own parts tried so far makes it three times cheaper
(design notes, Cost of the calibrated run), so its 10-minute time-out in the
configuration stops it in CI. Run by hand on 2db8dd2 (schematic, trap at 0.1 ns) it calibrated in
86.13 µs and followed the FM0 pattern with no wrong half-bit at slow (code 17,
magnitude difference 0.018) and at fast (code 6, 0.094).

On this revision the replica's drivers hold their gates with weak biases of
their own, so the replica is timed as one eighth of the array (design review
R10), and the reference pair was sized again at tt against it. The trim
search now ends within an LSB of the array's own centre at tt and slow and two
codes low at fast, where the state-0 replica still reads more when timed,
because its gate rides the oscillator's triangle above vss (R11). The
oscillator's fixed share of the period is still 33 to 40 %, so the count window
stays at 12 cycles and the counts per LSB miss their floor at slow. The design
notes give these runs and the attempts.

Every row not met yet, and every part of the specification not built yet, is
listed with its reason in `signoff/pending`, which CI prints.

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
