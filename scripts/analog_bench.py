#!/usr/bin/env python3
"""Deck pieces shared by the command benches that simulate the THEMBS analog top level."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

SOURCE_RESISTANCE = "1k"
TRIM_NODES = ["trim4", "trim3", "trim2", "trim1", "trim0"]
# the analog top level's ports in the benches, its subcircuit name left to the caller
DUT = "xdut rf iref state boost osc_en sel0 sel1 trim0 trim1 trim2 trim3 trim4 cal_fault osc_clk vdd 0"


# The oscillator's transients take gear at trtol and xtrtol 7 under a 0.05 ns step cap. This
# was settled while the units still carried the RF model: the trapezoidal rule rang on its
# internal gate node and stopped two mismatch samples and the whole circuit at tt, at the
# 0.1 ns cap gear put the sums that the search compares 2.4 LSB from their value at
# 0.025 ns and trap up to 0.75 LSB, and from 0.05 to 0.025 ns gear moved them by at most
# 0.21 LSB (design notes, Trim bench). It has not been measured again on the plain unit.
# xtrtol is the trtol that ngspice uses once an XSPICE device is in the deck. The
# whole circuit's product-length run and the trim bench's timing decks must keep the same
# setting, so that their codes agree.
TIMING_OPTIONS = ".option method=gear trtol=7 xtrtol=7"
TIMING_STEP = 0.05e-9


# seconds between reads of a long run's log
PROGRESS_INTERVAL = 10

# an ngspice transient that stopped before its end still exits with 0
FAILED_RUN = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in ("psp103.osdi", "psp103_nqs.osdi",
                                                   "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def stdcell_netlist():
    return (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice")


def common_includes(env, klu=True):
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcell_netlist()}",
        f".include {ROOT / 'spice' / 'thembs_analog.sp'}",
    ]
    if klu:
        lines.append(".option klu")
    return "\n".join(lines)


def antenna_lines():
    return "\n".join([
        "* bench antenna and rectifier",
        "vsource source 0 dc 0 ac 1",
        "rsource source coil 43.75",
        "rcoil coil inner 6.25",
        "lantenna inner antenna 43.5n",
        "vsense antenna sense 0",
        "rrectifier sense rf 50",
    ])


def supply_lines(reference=True):
    """Bench supply through its source resistance, decoupled, and iref into its pad."""
    lines = ["* supply through its source resistance, decoupled",
             "vsupply supply 0 {vdd}", "rsupply supply vdd 1", "csupply vdd 0 1n",
             "* bench reference current into its pad"]
    if reference:
        lines.append("ireference 0 iref dc 1u")
    lines.append("cpad_iref iref 0 1p")
    return "\n".join(lines)


def rusage_value(output, name):
    """A figure of ngspice's 'rusage all' report, such as 'Transient timepoints'."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise BenchError(f"ngspice's rusage did not report {name}")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {match.group(1)}") from error


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def ac_lines(label):
    """One .ac at 915 MHz and the load seen from the antenna, labelled."""
    return [
        "ac lin 1 915meg 915meg",
        "let load = v(antenna) / i(vsense)",
        "let load_re = real(load)",
        "let load_im = imag(load)",
        "let load_freq = real(frequency)",
        f'echo "{label}_freq = $&load_freq"',
        f'echo "{label}_re = $&load_re"',
        f'echo "{label}_im = $&load_im"',
    ]


# Where gmin and source stepping fail, ngspice finds the operating point by a transient,
# 10 us long by default. That left the base group's gate at 0.69 V at slow, code 31, state 1,
# still charging from its driver's trickle. 100 us puts it at the rail. At tt, code 12 the
# deck gives the same impedances to six digits with and without it.
OPERATING_TRANSIENT = "optran 1 1 1 100n 100u 0"
TRANSIENT_OPERATING_POINT = "Transient op started"


def ac_deck(env, runs, title="* THEMBS .ac in each state", includes=None, top="thembs_analog"):
    """Whole analog top level at 915 MHz, one .ac for each (label, state, code) of runs.

    The logic's levels are held through the kit cells inside thembs_analog, with boost low,
    so every driver is in trickle. The deck leaves KLU out: at ss, 1.32 V and -40 C its
    operating point failed with KLU at a replica MOSCAP's noise node and converged with the
    default solver, which gave the same impedances to six digits at ff, 1.08 V and 85 C.
    includes and top replace the shared includes and the top level's name."""
    vdd = float(env["SIGNOFF_VDD"])
    control = [OPERATING_TRANSIENT]
    for label, state, value in runs:
        control.append(f"alter vstate dc={state * vdd}")
        for bit, node in zip(range(4, -1, -1), TRIM_NODES):
            control.append(f"alter v{node} dc={((value >> bit) & 1) * vdd}")
        control += ac_lines(label)
    inputs = "\n".join(
        [f"v{node} {node}_source 0 dc 0\nr{node} {node}_source {node} {SOURCE_RESISTANCE}"
         for node in ["state", "boost", "osc_en", "sel0", "sel1", "cal_fault"] + TRIM_NODES])
    if includes is None:
        includes = common_includes(env, klu=False)
    return f"""{title}
{includes}

vdd vdd 0 {{vdd}}
ireference 0 iref dc 1u

* logic levels held through kit cells inside thembs_analog
{inputs}

{DUT} {top}
cosc_clk_load osc_clk 0 2f

* The operating point at tt, code 12, state 1 failed every fallback of ngspice, with a singular
* matrix at an internal node of a replica MOSCAP. 1 Tohm from each node lets it converge and
* left state 0 unchanged to six digits.
.option rshunt=1e12

{antenna_lines()}

.control
{chr(10).join(control)}
.endc
.end
"""


def run_ngspice(folder, name, text, progress=None, niceness=0, idle=False, started=None):
    """Run one deck in its folder. Matches of progress in the log are printed as they come,
    for a long run. A deck with a niceness runs that much below the bench, an idle deck only
    on cores that nothing else wants (SCHED_IDLE), and started, if given, is called with the
    ngspice process once it runs."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", deck.name]
    if progress:
        command = ["stdbuf", "-oL"] + command
    printed = 0
    with open(log, "w") as handle:
        run = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                               preexec_fn=(lambda: lower_priority(niceness, idle))
                               if niceness or idle else None)
        if started:
            started(run)
        while progress:
            try:
                run.wait(timeout=PROGRESS_INTERVAL)
                break
            except subprocess.TimeoutExpired:
                printed = print_progress(log.read_text(errors="replace"), progress, printed)
        returncode = run.wait()
    output = log.read_text(errors="replace")
    if progress:
        print_progress(output, progress, printed)
    if returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    failure = FAILED_RUN.search(output)
    if failure:
        raise BenchError(f"ngspice stopped on {name}: {failure.group(0)}, see {log}")
    return output


def lower_priority(niceness=0, idle=False):
    if niceness:
        os.nice(niceness)
    if idle:
        os.sched_setscheduler(0, os.SCHED_IDLE, os.sched_param(0))


def print_progress(output, progress, printed):
    """Print the matches of progress after the first printed ones, and return their count."""
    found = [match.group(0) for match in progress.finditer(output)]
    for line in found[printed:]:
        print(line, flush=True)
    return len(found)


def value_of(output, name):
    match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} was not measured")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {match.group(1)}") from error
