#!/usr/bin/env python3
"""Trim bench: the logic's search on transistor periods, then .ac at every code it can reach."""

import math
import os
import pathlib
import re
import resource
import sys
import threading
from concurrent.futures import CancelledError, ThreadPoolExecutor

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import analog_bench as bench  # noqa: E402
import icarus_bench  # noqa: E402
import reflection  # noqa: E402
import trim_search  # noqa: E402

CLOCK_PERIOD = trim_search.CLOCK_PERIOD
ENABLE = 20e-9
# first window after the oscillator and the replica's drivers have started
FIRST_WINDOW = 100e-9
# The sequencer boosts the drivers for the whole uncounted cycle of every window. The
# replica's drivers settle within 100 ns of edge current, and a 150 to 200 ns boost moved a
# window's count by 0.3 at most against the logic's 500 ns (schematic, tt).
BOOST = 200e-9
# The replica's period settles for microseconds after boost, the references' within 100 ns.
# The whole-window deck measures what the sample misses at the code found and widens the
# walk by it, so the replica's sample is kept short for its cost. A whole window read 3.7
# counts below a 0.5 us sample in state 0 and 0.3 above in state 1 at tt (code 14), and 0.3
# and 0.7 above at slow (code 17) (schematic, 3294f57). The sample is 0.4 us for CI's budget.
MEASURE = 0.4e-6
# The references settle within 100 ns, but a shorter reference window moves the code-16
# windows that follow it, since a replica's period carries the history of the windows
# before it: at 0.3 us the state-0 sample of code 16 read 1.7 counts higher at tt.
MEASURE_REFERENCE = 0.5e-6
STEP = bench.TIMING_STEP
EDGE = 1e-9
# the count floor of the logic gives at least 12 cycles in half a microsecond
MINIMUM_CYCLES = 10
# the logic counts cycles 1 to G after its boost cycle
WINDOW = trim_search.CYCLES * CLOCK_PERIOD
TAIL = 0.25e-6
TAIL_CYCLES = 5
# The whole-window decks hold one replica window in each state as the logic runs it, its
# whole boost cycle and then the first part of its G cycles, with the rest extrapolated, at
# the code found and at the search's step cap. The
# shortfall is taken against the search's own sample: counts taken against a deck's own
# first MEASURE at the 0.1 ns cap read 2.8 counts off in state 1, whose sample in the
# search follows a shorter state-0 window and boost (schematic, tt, code 14).
WHOLE_BOOST = CLOCK_PERIOD
# The state-1 window settles within about a microsecond of its boost and then drifts
# linearly, so its deck follows a state-0 window as short as the search's and simulates
# 2 us of the count, and the rest follows the frequency's slope over the last microsecond.
# Against the whole window after a whole state-0 window this read 0.77, 0.11 and -0.27
# counts off at tt, slow and fast, where 3 us read 0.12, 0.17 and 0.11 (schematic, codes 16,
# 20 and 13, by hand).
WHOLE_STATE1 = 2e-6
# The state-0 period climbs faster towards the window's end, so its deck simulates 3 us of
# the count and the rest follows a parabola fitted to the frequency over the last 1.5 us.
# Against the whole window this read 0.33, -0.83 and 1.47 counts off at tt, slow and fast,
# and 1.83 at fast at a 0.025 ns cap (gear, codes 16, 20 and 13, schematic, by hand); a line
# read 6.45 off at fast.
WHOLE_STATE0 = 3e-6
WHOLE_DEGREE = {0: 2, 1: 1}
SELECT = {"ref0": (1, 0), "ref1": (0, 1), "replica": (0, 0)}
ARRAY_DRIVER = re.compile(r"^x(drive_(base|trim\d+)|timer_base)$", re.IGNORECASE)
PLAYBACK = ROOT / "benches" / "thembs_cal_playback.sv"
PLAYBACK_WINDOW = re.compile(r"window (\d+) load (ref0|ref1|code (\d+) state ([01])) count (\d+)")
PLAYBACK_FIGURE = re.compile(r"(windows|code|cal_fault|cal_done_ns|failures) = (\d+)")
PLAYBACK_OTHER = re.compile(r"untimed load .*|table .*|no cal_done .*|\S+: \$finish called at .*")
RUSAGE = {"analysis_s": "Total analysis time (seconds)", "points": "Transient timepoints",
          "iterations": "Transient iterations"}


def subcircuit_lines(text, name):
    """Lines of one .subckt, continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped.split("$")[0].strip())
    start = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt") and line.split()[1].lower() == name]
    if len(start) != 1:
        raise bench.BenchError(f"no single .subckt {name}")
    end = [index for index, line in enumerate(lines)
           if index > start[0] and line.lower().startswith(".ends")]
    if not end:
        raise bench.BenchError(f".subckt {name} has no .ends")
    return lines[start[0]:end[0] + 1]


def terminals(line):
    """Nets of an instance line: the fields before its cell name and parameters."""
    fields = [field for field in line.split()[1:] if "=" not in field]
    return fields[:-1]


def timing_top(analog_text, core_text):
    """thembs_analog without the array's drivers and what only they use, which the oscillator
    never sees, and a copy of thembs_core without the array's MOSCAPs and slices.

    The array's gates are held at vss through 1 kohm. Everything the timing needs (kit
    cells, bias, replica drivers, the replica and references, oscillator) is the top level's
    own instance. Without the array the timing decks run about 8 % faster, with the same
    counts within 0.07 (fast, code 13, schematic, 191b9e2)."""
    lines = subcircuit_lines(analog_text, "thembs_analog")
    kept, held = [], []
    for line in lines[1:-1]:
        fields = line.split()
        if ARRAY_DRIVER.match(fields[0]):
            if "thembs_driver" in (field.lower() for field in fields):
                held.append(fields[2])
            continue
        kept.append(line)
    if not held:
        raise bench.BenchError("thembs_analog has no array drivers by the expected names")
    # kit cells whose output only the array's drivers took
    ports = lines[0].split()[2:]
    dropped = True
    while dropped:
        dropped = False
        for line in kept:
            output = terminals(line)[0]
            used = output in ports or any(output in terminals(other)
                                          for other in kept if other is not line)
            if line.split()[-1].lower().startswith("sg13g2_") and not used:
                kept.remove(line)
                dropped = True
                break
    cores = [line for line in kept if line.split()[-1].lower() == "thembs_core"]
    if len(cores) != 1:
        raise bench.BenchError("thembs_analog has no single thembs_core")
    core_lines = subcircuit_lines(core_text, "thembs_core")
    core_ports = core_lines[0].split()[2:]
    array = {port for port, net in zip(core_ports, terminals(cores[0])) if net in held}
    if len(array) != len(held):
        raise bench.BenchError("the array's drivers do not all reach thembs_core")
    units = [line for line in core_lines[1:-1] if not array & set(terminals(line))]
    # The core goes last, so that a change inside it leaves every other device's mismatch
    # draw as it was.
    kept.remove(cores[0])
    kept.append(cores[0].rsplit(None, 1)[0] + " thembs_core_timing")
    holds = [f"rhold_{node} {node} {ports[-1]} 1k" for node in held]
    return "\n".join(["* thembs_analog without the array, made by scripts/trim.py",
                      f".subckt thembs_core_timing {' '.join(core_ports)}", *units,
                      ".ends thembs_core_timing",
                      f".subckt thembs_timing {' '.join(ports)}", *kept,
                      "* array gates, not timed", *holds, ".ends thembs_timing"])


def window_plan(loads, boost=BOOST, measure=None, replica_measure=MEASURE):
    """Start of boost, start and end of the count, for each load in order."""
    plan = []
    start = FIRST_WINDOW
    for load in loads:
        length = measure or (MEASURE_REFERENCE if isinstance(load, str) else replica_measure)
        plan.append((load, start, start + boost, start + boost + length))
        start += boost + length
    return plan


def timing_includes(env):
    """The shared includes without their options line, so the header's options hold.

    At reltol=1e-3 one replica window settled to a wrong period in state 1 (schematic,
    cmim_high, code 26: 19.2 ns, where 3e-4 gives 24.5 ns and the codes beside it 24.6 to
    24.8 ns), so every bench now keeps the configuration's 3e-4."""
    lines = bench.common_includes(env).splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".option"))


def timing_deck(env, top_text, top_name, code, loads, clock_file, first_state=0, plan=None,
                step=STEP, title="oscillator periods"):
    """Transient of one code's loads in the logic's order, each window a boost cycle and
    then the count. The deck starts in first_state, so a replica deck that starts in state 1
    sees the change to state 0 at its first window, as the logic's replica windows do."""
    vdd = float(env["SIGNOFF_VDD"])
    plan = plan or window_plan(loads)
    stop = plan[-1][3]
    first = plan[0][0]
    boost = [(0.0, vdd)]
    state = [(0.0, first_state * vdd)]
    sel0 = [(0.0, selection(first)[0] * vdd)]
    sel1 = [(0.0, selection(first)[1] * vdd)]
    for index, (load, start, counted, _) in enumerate(plan):
        if index > 0:
            boost += [(start, 0.0), (start + EDGE, vdd)]
        level = 0 if isinstance(load, str) else load[1]
        for points, value in ((state, level), (sel0, selection(load)[0]),
                              (sel1, selection(load)[1])):
            points += [(start, points[-1][1]), (start + EDGE, value * vdd)]
        boost += [(counted, vdd), (counted + EDGE, 0.0)]
    enable = [(0.0, 0.0), (ENABLE - EDGE, 0.0), (ENABLE, vdd)]
    sources = {"state": state, "boost": boost, "osc_en": enable, "sel0": sel0, "sel1": sel1}
    lines = []
    for node, points in sources.items():
        lines.append(f"v{node} {node}_source 0 {bench.pwl(points)}")
        lines.append(f"r{node} {node}_source {node} {bench.SOURCE_RESISTANCE}")
    lines.append("vcal_fault cal_fault_source 0 dc 0")
    lines.append(f"rcal_fault cal_fault_source cal_fault {bench.SOURCE_RESISTANCE}")
    for bit, node in zip(range(4, -1, -1), bench.TRIM_NODES):
        lines.append(f"v{node} {node}_source 0 dc {((code >> bit) & 1) * vdd}")
        lines.append(f"r{node} {node}_source {node} {bench.SOURCE_RESISTANCE}")
    windows = ", ".join(describe(load) for load in loads)
    return f"""* THEMBS trim bench, {title} of {windows}
{timing_includes(env)}
{bench.TIMING_OPTIONS}
{top_text}

{bench.supply_lines()}

* logic sources through 1 kohm into the kit cells of the top level
{chr(10).join(lines)}

{bench.DUT} {top_name}
cosc_clk_load osc_clk 0 2f

{bench.antenna_lines()}

.control
save v(osc_clk)
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {clock_file} v(osc_clk)
rusage all
.endc
.end
"""


def selection(load):
    """sel0 and sel1 levels that pick a load."""
    return SELECT[load] if isinstance(load, str) else SELECT["replica"]


def describe(load):
    return load if isinstance(load, str) else f"code {load[0]} state {load[1]}"


def read_clock(path):
    """Time and osc_clk columns of an ngspice wrdata file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise bench.BenchError(f"no clock waveform: {error}") from error
    times, values = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (ValueError, IndexError) as error:
            raise bench.BenchError(f"{path}:{number}: garbled line {line.strip()!r}") from error
        if not (math.isfinite(time) and math.isfinite(value)):
            raise bench.BenchError(f"{path}:{number}: not finite")
        if times and time < times[-1]:
            raise bench.BenchError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise bench.BenchError(f"{path} holds no waveform")
    return times, values


def rising_edges(times, values, threshold):
    """Times at which the waveform rises through threshold, linearly interpolated."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def mean_period(edges, start, end, minimum):
    """Mean period of the whole cycles between start and end."""
    inside = [edge for edge in edges if start <= edge <= end]
    if len(inside) < minimum + 1:
        raise bench.BenchError(
            f"{len(inside)} rising edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
            f"fewer than {minimum + 1}")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def window_period(edges, counted, end, window=WINDOW, tail=TAIL):
    """Mean period over the logic's whole count, of which counted to end was simulated.

    After boost the replica's trickle-held gates drift by up to 0.1 V, which moves the
    period by about 1% over the first microsecond at tt. The rest of the window is taken at
    the mean period of the last stretch simulated."""
    simulated = end - counted
    cycles = simulated / mean_period(edges, counted, end, MINIMUM_CYCLES)
    if window > simulated:
        cycles += (window - simulated) / mean_period(edges, end - tail, end, TAIL_CYCLES)
    return window / cycles


def periods_of(plan, times, values, threshold):
    """Period of each window's load; the waveform must reach the end of the last window."""
    edges = edges_of(plan, times, values, threshold)
    return {load: window_period(edges, counted, end) for load, _, counted, end in plan}


def edges_of(plan, times, values, threshold):
    """Rising edges of a waveform that reaches the end of the plan's last window."""
    stop = plan[-1][3]
    if times[-1] < stop - STEP:
        raise bench.BenchError(f"waveform ends at {times[-1] * 1e9:.1f} ns, before "
                               f"{stop * 1e9:.1f} ns")
    return rising_edges(times, values, threshold)


def extrapolated_period(edges, counted, end, window=WINDOW, degree=1):
    """Mean period over the logic's whole count, of which counted to end was simulated. The
    rest of the window follows a polynomial of the given degree fitted to the frequency over
    the last half simulated."""
    simulated = end - counted
    cycles = simulated / mean_period(edges, counted, end, MINIMUM_CYCLES)
    inside = numpy.array([edge for edge in edges if counted + simulated / 2 <= edge <= end])
    if len(inside) < MINIMUM_CYCLES + 2:
        raise bench.BenchError(f"{len(inside)} rising edges in the last half of the window "
                               f"ending at {end * 1e9:.1f} ns, too few for its slope")
    middles = (inside[1:] + inside[:-1]) / 2 - end
    frequency = numpy.poly1d(numpy.polyfit(middles, 1 / numpy.diff(inside), degree))
    rest = window - simulated
    if rest > 0:
        cycles += numpy.polyint(frequency)(rest)
    return window / cycles


def whole_plans(code):
    """The whole-window decks' plans: WHOLE_STATE0 of the state-0 window, and a state-1
    window of WHOLE_STATE1 after a state-0 window as short as the search's."""
    state0 = window_plan([(code, 0)], boost=WHOLE_BOOST, measure=WHOLE_STATE0)
    lead = window_plan([(code, 0)])
    start = lead[-1][3]
    state1 = lead + [((code, 1), start, start + WHOLE_BOOST, start + WHOLE_BOOST + WHOLE_STATE1)]
    return {0: state0, 1: state1}


def run_timing(env, folder, top_text, top_name, name, code, loads, plan, first_state,
               step=STEP, title="oscillator periods", niceness=0, idle=False, started=None):
    """Runs one timing deck of the plan and returns its osc_clk waveform and its cost."""
    clock_file = folder / f"{name}_clock.txt"
    clock_file.unlink(missing_ok=True)
    text = timing_deck(env, top_text, top_name, code, loads, clock_file.name, first_state,
                       plan=plan, step=step, title=title)
    output = bench.run_ngspice(folder, name, text, niceness=niceness, idle=idle,
                               started=started)
    times, values = read_clock(clock_file)
    cost = run_cost(output)
    cost["simulated_us"] = plan[-1][3] * 1e6
    cost["deck"] = name
    return times, values, cost


class WholeWindows:
    """Whole-window counts in state 0 and state 1 at one code, with the costs of the two
    decks. Both start on idle cores as soon as the search's nominal code is known, beside
    the walk over every reading. Asked for, the state-0 deck takes the bench's priority and
    then the state-1 deck, so that where every core holds a run the two run one after the
    other and slow no other run.

    Each deck starts in state 1, so that its state-0 window follows a change of state, as
    every replica pair of the logic does."""

    def __init__(self, env, folder, top_text, top_name, code, step=STEP, name="whole",
                 niceness=0):
        self.env = env
        self.folder = folder
        self.top_text = top_text
        self.top_name = top_name
        self.code = code
        self.step = step
        self.name = name
        self.niceness = niceness
        self.plans = whole_plans(code)
        self.pool = ThreadPoolExecutor(max_workers=2)
        self.decks = {state: Ahead(self.pool, lambda idle, started, state=state:
                                   self.run(state, idle, started)) for state in (0, 1)}

    def run(self, state, idle, started):
        plan = self.plans[state]
        loads = [load for load, _, _, _ in plan]
        times, values, cost = run_timing(
            self.env, self.folder, self.top_text, self.top_name, f"{self.name}{state}",
            self.code, loads, plan, first_state=1, step=self.step,
            title=f"whole window, state {state},", niceness=self.niceness, idle=idle,
            started=started)
        edges = edges_of(plan, times, values, float(self.env["SIGNOFF_VDD"]) / 2)
        _, _, counted, end = plan[-1]
        period = extrapolated_period(edges, counted, end, degree=WHOLE_DEGREE[state])
        return trim_search.edge_count(period), cost

    def result(self):
        try:
            results = {state: self.decks[state].result() for state in (0, 1)}
        finally:
            self.close()
        return ({state: count for state, (count, _) in results.items()},
                [cost for _, cost in results.values()])

    def close(self):
        for deck in self.decks.values():
            deck.close()
        self.pool.shutdown(wait=True)


def run_cost(output):
    return {key: bench.rusage_value(output, name) for key, name in RUSAGE.items()}


# The trim bench's decks give way to the whole-circuit runs, the longest of the sign-off,
# beside which CI starts every trim run at once.
TRIM_NICENESS = 5
# When cores are idle the search times the two codes its next step may try while it times
# the present one, on cores that nothing else wants, and gives a deck the bench's own
# priority once the search asks for it. Each deck is the one the search would run itself,
# so the figures do not change, only the time to reach them. In CI this serves the last
# runs, which start when the rest are nearly done.


def idle_cores():
    """Cores less the ngspice runs on the machine."""
    running = 0
    for status in pathlib.Path("/proc").glob("[0-9]*/comm"):
        try:
            running += status.read_text().strip() == "ngspice"
        except OSError:
            continue
    return (os.cpu_count() or 1) - running


def next_trials(code):
    """Codes that the search's next step may try after trying code."""
    if code <= 0:
        return []
    bit = (code & -code).bit_length() - 1
    if bit == 0:
        return []
    return [code - (1 << (bit - 1)), code + (1 << (bit - 1))]


class Ahead:
    """A deck run in a thread of pool on idle cores alone until its result is asked for.
    simulate(idle, started) runs the deck and calls started with its process."""

    def __init__(self, pool, simulate):
        self.lock = threading.Lock()
        self.wanted = False
        self.closed = False
        self.process = None
        self.future = pool.submit(self.run, simulate)

    def run(self, simulate):
        with self.lock:
            idle = not self.wanted and can_raise()
        return simulate(idle, self.started)

    def started(self, process):
        with self.lock:
            self.process = process
            if self.closed:
                process.kill()
            elif self.wanted:
                raise_priority(process)

    def result(self):
        with self.lock:
            self.wanted = True
            if self.process is not None:
                raise_priority(self.process)
        return self.future.result()

    def close(self):
        """Stops the deck if it still runs; a result already asked for stands."""
        with self.lock:
            self.closed = True
            if self.process is not None and self.process.poll() is None:
                self.process.kill()
        self.future.cancel()
        try:
            self.future.result()
        except (bench.BenchError, CancelledError, OSError):
            pass


class Periods:
    """period_of for trim_search: simulates a load's deck on first demand and caches it.

    The references' deck also carries the first trial, code 16, as the logic's first four
    windows do. Every other deck carries one code in state 0 and then state 1. With ahead,
    the decks of the search's next trials start on idle cores, and close() stops those
    never asked for. Every deck runs niceness below the bench."""

    def __init__(self, env, folder, top_text, top_name, replica_measure=MEASURE, ahead=True,
                 niceness=0):
        self.env = env
        self.folder = folder
        self.top_text = top_text
        self.top_name = top_name
        self.replica_measure = replica_measure
        self.ahead_allowed = ahead
        self.niceness = niceness
        self.known = {}
        self.costs = []
        self.ahead = {}
        self.pool = ThreadPoolExecutor(max_workers=8)

    def __call__(self, load):
        if load not in self.known:
            if load in trim_search.REFERENCES:
                code = trim_search.RESET_CODE
                loads = [*trim_search.REFERENCES, (code, 0), (code, 1)]
                self.look_ahead(code)
                self.merge(self.simulate("references", code, loads, first_state=0))
            else:
                code = load[0]
                self.look_ahead(code)
                if code in self.ahead:
                    self.merge(self.ahead.pop(code).result())
                else:
                    self.merge(self.simulate(f"code{code:02d}", code, [(code, 0), (code, 1)],
                                             first_state=1))
        return self.known[load]

    def merge(self, result):
        found, cost = result
        for load, period in found.items():
            self.known.setdefault(load, period)
        self.costs.append(cost)

    def look_ahead(self, code):
        """Starts the decks of the codes the next step may try, one for each idle core
        besides the one the present deck takes."""
        if not self.ahead_allowed or not can_raise():
            return
        wanted = [trial for trial in next_trials(code)
                  if (trial, 0) not in self.known and trial not in self.ahead]
        for trial in wanted[:max(0, idle_cores() - 1)]:
            self.ahead[trial] = Ahead(self.pool, lambda idle, started, trial=trial:
                                      self.simulate(f"code{trial:02d}", trial,
                                                    [(trial, 0), (trial, 1)], first_state=1,
                                                    idle=idle, started=started))

    def close(self):
        """Stops the decks started ahead that the search never asked for."""
        for deck in self.ahead.values():
            deck.close()
        self.ahead = {}
        self.pool.shutdown(wait=True)

    def simulate(self, name, code, loads, first_state, idle=False, started=None):
        plan = window_plan(loads, replica_measure=self.replica_measure)
        times, values, cost = run_timing(self.env, self.folder, self.top_text, self.top_name,
                                         name, code, loads, plan, first_state,
                                         niceness=self.niceness, idle=idle, started=started)
        return periods_of(plan, times, values, float(self.env["SIGNOFF_VDD"]) / 2), cost


def can_raise():
    """Whether a deck left to idle cores can be given the bench's priority again, which
    Linux allows a process that may raise priorities (root here). Without it an idle deck
    could wait behind every other run on the machine."""
    return os.geteuid() == 0


def raise_priority(process):
    """Back to the bench's own scheduling, where the system allows it."""
    try:
        os.sched_setscheduler(process.pid, os.sched_getscheduler(0), os.sched_param(0))
    except (PermissionError, ProcessLookupError):
        pass


def playback_table(periods):
    """The periods file of the loads timed, in ns."""
    lines = []
    for load, period in periods.items():
        if isinstance(load, str):
            lines.append(f"period_{load} {period * 1e9:.9f}")
        else:
            lines.append(f"period {load[0]} {load[1]} {period * 1e9:.9f}")
    return "\n".join(sorted(lines)) + "\n"


def read_playback(log):
    """Windows in order as (load, count), the printed figures, and the bench's own lines."""
    windows, figures, notes = [], {}, []
    for line in log.splitlines():
        line = line.strip()
        if not line:
            continue
        window = PLAYBACK_WINDOW.fullmatch(line)
        figure = PLAYBACK_FIGURE.fullmatch(line)
        if window:
            if int(window[1]) != len(windows):
                raise bench.BenchError(f"playback window {window[1]} out of order")
            load = window[2] if window[3] is None else (int(window[3]), int(window[4]))
            windows.append((load, int(window[5])))
        elif figure:
            if figure[1] in figures:
                raise bench.BenchError(f"playback printed {figure[1]} twice")
            figures[figure[1]] = int(figure[2])
        elif PLAYBACK_OTHER.fullmatch(line):
            notes.append(line)
        else:
            raise bench.BenchError(f"garbled playback line {line!r}")
    missing = [name for name in ("windows", "code", "cal_fault", "cal_done_ns", "failures")
               if name not in figures]
    if missing:
        said = "".join(f"; {note}" for note in notes if "$finish called" not in note)
        raise bench.BenchError(f"playback printed no {', '.join(missing)}{said}")
    if figures["windows"] != len(windows):
        raise bench.BenchError(f"playback counted {figures['windows']} windows and printed "
                               f"{len(windows)}")
    return windows, figures, notes


def judge_playback(windows, figures, notes, periods, reachable):
    """Fails unless the logic counted only timed loads, kept a reachable code without a fault,
    read each window as floor(x) or floor(x) + 1 of its load, and the search's rule on its own
    counts keeps its code."""
    problems = [note for note in notes if "$finish called" not in note]
    if figures["failures"]:
        problems.append(f"{figures['failures']} failures")
    if figures["cal_fault"]:
        problems.append("cal_fault raised")
    if figures["code"] not in reachable:
        problems.append(f"code {figures['code']} is not reachable "
                        f"({' '.join(map(str, sorted(reachable)))})")
    for index, (load, count) in enumerate(windows):
        if load not in periods:
            problems.append(f"window {index} counted {load}, which was not timed")
            continue
        edges = trim_search.edge_count(periods[load])
        if count not in (math.floor(edges), math.floor(edges) + 1):
            problems.append(f"window {index} read {count} of {load} at {edges:.2f} edges")
    code, fault, loads = trim_search.trials([count for _, count in windows])
    if [load for load, _ in windows] != loads:
        problems.append("the windows' loads are not the search's trials")
    if fault or code != figures["code"]:
        problems.append(f"the search's rule on the logic's counts keeps code {code}"
                        f"{' with a fault' if fault else ''}, the logic {figures['code']}")
    if problems:
        raise bench.BenchError("playback: " + "; ".join(problems))


def playback(folder, periods, reachable, table=None):
    """Runs the logic on the timed periods and returns its code and cal_done after rst_n.
    The table played is that of periods unless given."""
    playback_folder = folder / "playback"
    playback_folder.mkdir(parents=True, exist_ok=True)
    (playback_folder / "periods.txt").write_text(table or playback_table(periods))
    try:
        log = icarus_bench.simulate(icarus_bench.RTL, [PLAYBACK], "playback.vvp",
                                    playback_folder)
    except (icarus_bench.IcarusBenchError, OSError) as error:
        raise bench.BenchError(f"playback: {error}") from error
    windows, figures, notes = read_playback(log)
    judge_playback(windows, figures, notes, periods, reachable)
    return figures["code"], figures["cal_done_ns"] * 1e-9


def worst(figures_by_code):
    """Worst of each figure over the codes: least separation and absorbed fraction, most
    magnitude difference. d_ohm and a_ohm come from the code of the worst difference."""
    if not figures_by_code:
        raise bench.BenchError("no code to judge")
    codes = sorted(figures_by_code)
    worst_code = codes[0]
    for code in codes[1:]:
        if figures_by_code[code]["mag_diff"] > figures_by_code[worst_code]["mag_diff"]:
            worst_code = code
    return {
        "separation": min(figures_by_code[code]["separation"] for code in codes),
        "mag_diff": figures_by_code[worst_code]["mag_diff"],
        "absorbed_0": min(figures_by_code[code]["absorbed_0"] for code in codes),
        "absorbed_1": min(figures_by_code[code]["absorbed_1"] for code in codes),
        "d_ohm": figures_by_code[worst_code]["d_ohm"],
        "a_ohm": figures_by_code[worst_code]["a_ohm"],
        "worst_code": worst_code,
    }


def reflection_by_code(deck_text, output, codes):
    pairs = [(f"code{code}_", f"code{code}_state0", f"code{code}_state1") for code in codes]
    figures = reflection.evaluate(deck_text, output, pairs)
    return {code: {name: figures[f"code{code}_{name}"]
                   for name in ("separation", "mag_diff", "absorbed_0", "absorbed_1",
                                "d_ohm", "a_ohm")}
            for code in codes}


def visited_counts_per_lsb(period_of, codes):
    """Least counts per LSB over the spans between the codes that the search timed, each
    span's change of both states' edge counts divided by its number of codes."""
    codes = sorted(set(codes))
    if len(codes) < 2:
        raise bench.BenchError("fewer than two codes timed")

    def total(value):
        return sum(trim_search.edge_count(period_of((value, state))) for state in (0, 1))

    return min(abs(total(upper) - total(lower)) / (upper - lower)
               for lower, upper in zip(codes, codes[1:]))


def write_costs(path, costs):
    with open(path, "w") as handle:
        for cost in costs:
            handle.write(" ".join(f"{name}={value}" for name, value in cost.items()) + "\n")


def main():
    env = bench.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(folder)

    top_text = timing_top((ROOT / "spice" / "thembs_analog.sp").read_text(),
                          (ROOT / "spice" / "thembs_core.sp").read_text())
    period_of = Periods(env, folder, top_text, "thembs_timing", niceness=TRIM_NICENESS)
    whole = {}

    def start_whole(code):
        whole["windows"] = WholeWindows(env, folder, top_text, "thembs_timing", code,
                                        niceness=TRIM_NICENESS)

    try:
        sampled = trim_search.search(period_of, on_nominal=start_whole)
        if sampled.fault:
            raise bench.BenchError("a count was implausible; the logic would raise cal_fault")

        # Whole windows at the code found, then the walk widened by their shortfalls against
        # the search's own sample. A shortfall below zero, a whole window that reads above
        # its sample, widens the walk upwards.
        counts, whole_costs = whole["windows"].result()
        shortfalls = {state: trim_search.edge_count(period_of((sampled.code, state)))
                      - whole_count for state, whole_count in counts.items()}
        result = trim_search.search(period_of, shortfalls=shortfalls)
    finally:
        if "windows" in whole:
            whole["windows"].close()
        period_of.close()
    if result.code != sampled.code or result.fault:
        raise bench.BenchError(f"the widened search kept code {result.code}, not "
                               f"{sampled.code}")
    codes = sorted(result.reachable)
    timed = sorted({load[0] for load in period_of.known if not isinstance(load, str)})
    visited_lsb = visited_counts_per_lsb(period_of, timed)

    # RTL on transistor periods, before .ac
    rtl_code, cal_time = playback(folder, dict(period_of.known), sampled.reachable)

    ac_codes = sorted({*codes, trim_search.RESET_CODE})
    runs = [(f"code{code}_state{state}", state, code) for code in ac_codes for state in (0, 1)]
    ac_text = bench.ac_deck(env, runs, title="* THEMBS trim bench, .ac at every reachable code "
                            "and the reset code")
    ac_output = bench.run_ngspice(folder, "ac", ac_text, niceness=TRIM_NICENESS)
    by_code = reflection_by_code(ac_text, ac_output, ac_codes)
    figures = worst({code: by_code[code] for code in codes})

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    costs = [*period_of.costs, *whole_costs]
    write_costs(folder / "cost.txt", costs)
    report = {
        "separation": figures["separation"],
        "mag_diff": figures["mag_diff"],
        "absorbed_0": figures["absorbed_0"],
        "absorbed_1": figures["absorbed_1"],
        "d_ohm": figures["d_ohm"],
        "a_ohm": figures["a_ohm"],
        "mag_diff_untrimmed": by_code[trim_search.RESET_CODE]["mag_diff"],
        "code": result.code,
        "code_rtl": rtl_code,
        "codes_reachable": len(codes),
        "codes_reachable_sampled": len(sampled.reachable),
        "fault_reachable": int(result.fault_reachable),
        "shortfall_state0_counts": shortfalls[0],
        "shortfall_state1_counts": shortfalls[1],
        "period_ref0_ns": period_of("ref0") * 1e9,
        "period_ref1_ns": period_of("ref1") * 1e9,
        "counts_per_lsb_visited": visited_lsb,
        # cal_done after rst_n in the RTL playback of transistor periods (design review R20)
        "cal_time_us": cal_time * 1e6,
        "simulated_us": sum(cost["simulated_us"] for cost in costs),
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    print(f"codes = {' '.join(map(str, codes))}", file=sys.stderr)
    for name, value in report.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


def entry():
    try:
        return main()
    except (bench.BenchError, reflection.ReflectionError, trim_search.PeriodError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
