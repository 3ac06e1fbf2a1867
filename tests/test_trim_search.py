import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIODS = ROOT / "tests" / "cases" / "periods"
sys.path.insert(0, str(ROOT / "scripts"))
import trim_search  # noqa: E402

WINDOW_NS = 2 * trim_search.CYCLES * trim_search.CLOCK_PERIOD * 1e9

# The references sit at centre + 0.5 LSB, so the search rounds the centre to the
# nearest code. The sum N0 + N1 does not tell the states apart, so exchanging
# them leaves every sum and the code as they were (17). With unequal centres
# the code follows the crossing of the sum, where state 0 weighs about twice
# as much as state 1 (4.4 against 2.1 counts per LSB in an 8-cycle window):
# centres 9.0 and 19.0 give 12, centres 19.2 and 9.2 give 16, neither state's
# own centre nor their mean.
KNOWN = {
    "centre_3_9": 4,
    "centre_16_9": 17,
    "centre_27_9": 28,
    "centre_8_1": 8,
    "swapped_16_9": 17,
    "unequal_state0_low": 12,
    "unequal_state1_low": 16,
    "bottom_0_2": 0,
    "top_30_8": 31,
    "fast_16_9": 17,
    "slow_16_9": 17,
}


def table(case):
    return trim_search.read_periods(PERIODS / f"{case}.txt")


def from_edges(edges):
    """period_of for loads given as edges x per window, in seconds."""
    def period_of(load):
        return WINDOW_NS / edges(load) * 1e-9
    return period_of


class Counted:
    def __init__(self, period_of):
        self.period_of = period_of
        self.calls = []

    def __call__(self, load):
        self.calls.append(load)
        return self.period_of(load)


def test_every_table_case_has_a_known_answer():
    listed = [line for line in (PERIODS / "cases.list").read_text().splitlines()
              if line and not line.startswith("#")]
    assert sorted(listed) == sorted(KNOWN)


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_table_known_answers(case):
    result = trim_search.search(trim_search.table_period_of(table(case)))
    assert result.code == KNOWN[case]
    assert not result.fault
    assert result.code in result.reachable


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_tables_give_no_whole_count(case):
    # an edge on a window's end sample would make the logic's count a race
    for load, period in table(case).items():
        edges = trim_search.edge_count(period)
        assert abs(edges - round(edges)) >= 1e-3, (load, period, edges)


def test_swapped_states_give_the_same_sums_and_code():
    plain = table("centre_16_9")
    swapped = table("swapped_16_9")
    assert swapped["ref0"] == plain["ref1"] and swapped["ref1"] == plain["ref0"]
    for code in range(32):
        assert swapped[(code, 0)] == plain[(code, 1)]
        assert swapped[(code, 1)] == plain[(code, 0)]
        assert swapped[(code, 1)] < swapped[(code, 0)]
    assert (trim_search.search(trim_search.table_period_of(swapped)).code
            == trim_search.search(trim_search.table_period_of(plain)).code == 17)


def test_unequal_orders_are_not_one_state_alone():
    # each state's own answer would be 9 or 19, and the plain mean 14
    assert KNOWN["unequal_state0_low"] not in (9, 14, 19)
    assert KNOWN["unequal_state1_low"] not in (9, 14, 19)
    assert KNOWN["unequal_state0_low"] != KNOWN["unequal_state1_low"]


def test_edge_count_counts_both_edges():
    assert trim_search.edge_count(10e-9, cycles=12) == pytest.approx(1200.0)
    # 100 edges of a 10 ns period in each 500 ns clk cycle of the window
    assert trim_search.edge_count(10e-9) == pytest.approx(100.0 * trim_search.CYCLES)
    assert trim_search.edge_count(20e-9, cycles=6) == pytest.approx(300.0)
    assert trim_search.edge_count(10e-9, cycles=12, clock_period=250e-9) == pytest.approx(600.0)


def test_limits_match_the_logic():
    source = (ROOT / "rtl" / "thembs_cal.sv").read_text()
    parameters = dict(re.findall(r"parameter int (\w+) = (\d+)", source))
    scaled = dict(re.findall(r"localparam int (COUNT_M\w+) = (\d+) \* WINDOW_CYCLES;", source))
    assert int(parameters["WINDOW_CYCLES"]) == trim_search.CYCLES
    assert int(scaled["COUNT_MIN"]) == trim_search.EDGES_PER_CYCLE_MIN
    assert int(scaled["COUNT_MAX"]) == trim_search.EDGES_PER_CYCLE_MAX
    assert trim_search.COUNT_MIN == trim_search.EDGES_PER_CYCLE_MIN * trim_search.CYCLES
    assert trim_search.COUNT_MAX == trim_search.EDGES_PER_CYCLE_MAX * trim_search.CYCLES
    assert re.search(r"RESET_CODE = 5'd(\d+)", source).group(1) == str(trim_search.RESET_CODE)


def test_first_trial_is_the_reset_code():
    period_of = Counted(trim_search.table_period_of(table("centre_16_9")))
    result = trim_search.search(period_of)
    assert result.visited[:4] == ("ref0", "ref1", (16, 0), (16, 1))
    assert list(result.visited) == [load for load in period_of.calls]
    # 17 is reached through 16 kept, 24 cleared, 20 cleared, 18 cleared, 17 kept
    assert [load[0] for load in result.visited[2::2]] == [16, 24, 20, 18, 17]


def test_tie_clears_the_bit():
    # every load reads the same count, so every comparison ties
    result = trim_search.search(lambda load: 10.05e-9)
    assert result.code == 0
    assert not result.fault


def test_one_count_more_keeps_the_bit():
    # replica pairs read one edge more than the references at every code
    def edges(load):
        return 1000.5 if load in ("ref0", "ref1") else (1001.5 if load[1] == 0 else 1000.5)
    result = trim_search.search(from_edges(edges))
    assert result.code == 31
    assert result.reachable == frozenset(range(32))


def test_ambiguous_decision_walks_both_ways():
    # each window reads n or n + 1, references sum to 1600 to 1602, and the
    # replica at code c to 1600 + 9 (16 - c) plus 0 to 2, so only trial 16 is open
    def edges(load):
        if load == "ref0":
            return 1000.5
        if load == "ref1":
            return 600.5
        code, state = load
        return (1000.5 + 6 * (16 - code)) if state == 0 else (600.5 + 3 * (16 - code))
    period_of = Counted(from_edges(edges))
    result = trim_search.search(period_of)
    assert result.code == 15
    assert result.reachable == {15, 16}
    assert not result.fault and not result.fault_reachable
    codes = {load[0] for load in result.visited if load not in ("ref0", "ref1")}
    assert codes == {16, 8, 12, 14, 15, 24, 20, 18, 17}
    assert len(period_of.calls) == len(set(period_of.calls)) == 2 + 2 * 9


def test_unambiguous_search_times_twelve_loads():
    period_of = Counted(trim_search.table_period_of(table("centre_8_1")))
    result = trim_search.search(period_of)
    assert result.reachable == {8}
    assert len(period_of.calls) == 12


def test_dead_reference_ends_the_search():
    period_of = Counted(lambda load: 1.0)
    result = trim_search.search(period_of)
    assert (result.code, result.fault) == (16, True)
    assert result.reachable == {16} and result.fault_reachable
    assert period_of.calls == ["ref0"]


def test_runaway_replica_ends_the_search():
    def edges(load):
        if load == (16, 0):
            return trim_search.COUNT_MAX + 100.5
        return 1000.5 if load in ("ref0", "ref1") or load[1] == 0 else 700.5
    period_of = Counted(from_edges(edges))
    result = trim_search.search(period_of)
    assert (result.code, result.fault) == (16, True)
    assert period_of.calls == ["ref0", "ref1", (16, 0)]


LOWEST = trim_search.COUNT_MIN
HIGHEST = trim_search.COUNT_MAX


@pytest.mark.parametrize("edges, nominal_fault", [(LOWEST - 0.5, True), (LOWEST + 0.5, False),
                                                   (HIGHEST - 0.5, False),
                                                   (HIGHEST + 0.5, False)])
def test_count_limits_are_inclusive(edges, nominal_fault):
    # COUNT_MIN - 0.5 reads one below the floor or the floor itself, COUNT_MAX + 0.5
    # the ceiling itself or one above it
    def table_edges(load):
        return edges if load == "ref0" else 1000.5
    result = trim_search.search(from_edges(table_edges))
    assert result.fault == nominal_fault
    assert result.fault_reachable == (edges in (LOWEST - 0.5, HIGHEST + 0.5))


def test_limits_bracket_the_oscillator():
    # 4.5 ns is the fastest load at fast, 25 ns the largest at slow
    assert trim_search.plausible(math.floor(trim_search.edge_count(25e-9)))
    assert trim_search.plausible(math.floor(trim_search.edge_count(4.5e-9)) + 1)
    assert not trim_search.plausible(math.floor(trim_search.edge_count(45e-9)) + 1)
    assert not trim_search.plausible(math.floor(trim_search.edge_count(2.5e-9)))


def test_missing_load_raises():
    periods = table("centre_16_9")
    del periods[(24, 1)]
    with pytest.raises(trim_search.PeriodError):
        trim_search.search(trim_search.table_period_of(periods))


@pytest.mark.parametrize("period", [0.0, -10e-9, math.nan, math.inf, "10e-9", None])
def test_bad_period_raises(period):
    with pytest.raises(trim_search.PeriodError):
        trim_search.search(lambda load: period)


def test_reader_gives_every_load_in_seconds():
    periods = table("centre_16_9")
    assert len(periods) == 2 + 64
    assert periods["ref0"] == pytest.approx(9.914e-9)
    assert periods[(31, 1)] == pytest.approx(15.127e-9)


@pytest.mark.parametrize("case", sorted(path.stem for path in (PERIODS / "broken").glob("*.txt")))
def test_broken_file_raises(case):
    with pytest.raises(trim_search.PeriodError):
        trim_search.read_periods(PERIODS / "broken" / f"{case}.txt")


def test_broken_files_are_there():
    assert len(list((PERIODS / "broken").glob("*.txt"))) == 9


def test_missing_file_raises(tmp_path):
    with pytest.raises(trim_search.PeriodError):
        trim_search.read_periods(tmp_path / "no_such_file.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n")
    with pytest.raises(trim_search.PeriodError):
        trim_search.read_periods(path)


def test_command_line_fails_on_a_broken_file(capsys):
    assert trim_search.main([str(PERIODS / "broken" / "duplicate.txt")]) == 1
    assert "second entry" in capsys.readouterr().err
    assert trim_search.main([str(PERIODS / "centre_16_9.txt")]) == 0
    assert "code = 17" in capsys.readouterr().out


def test_widened_reading_reaches_down_by_each_state_shortfall():
    reading = trim_search.widened_reading({0: 2.4, 1: 0.3})
    # 100.5 less 2.4 is 98.1, so state 0 reads 98 to 101 and state 1 100 to 101
    assert reading((16, 0), 100.5) == (98, 99, 100, 101)
    assert reading((16, 1), 100.5) == (100, 101)
    # the references take no shortfall, and one below zero reaches up instead
    assert reading("ref0", 100.5) == (100, 101)
    assert trim_search.widened_reading({0: -2.4, 1: 0.0})((16, 0), 100.5) == (100, 101, 102, 103)


def test_shortfall_widens_the_reachable_set_on_its_own_side():
    periods = table("centre_16_9")
    plain = trim_search.search(trim_search.table_period_of(periods))
    low = trim_search.search(trim_search.table_period_of(periods), shortfalls={0: 6.0, 1: 0.0})
    high = trim_search.search(trim_search.table_period_of(periods), shortfalls={0: 0.0, 1: 6.0})
    above = trim_search.search(trim_search.table_period_of(periods), shortfalls={0: -6.0, 1: 0.0})
    assert plain.code == low.code == high.code == above.code == 17
    # a window that reads low clears a bit it would keep, so only lower codes join
    assert plain.reachable < low.reachable and plain.reachable < high.reachable
    assert min(low.reachable) < 17 and max(low.reachable) == max(plain.reachable)
    # and one that reads high keeps a bit it would clear, so only higher codes join
    assert plain.reachable < above.reachable
    assert max(above.reachable) > 17 and min(above.reachable) == min(plain.reachable)


def counts_of(case):
    """Window counts that the nominal reading gives, in the logic's order."""
    periods = table(case)
    result = trim_search.search(trim_search.table_period_of(periods))
    return [math.floor(result.edges[load]) for load in result.visited], result


@pytest.mark.parametrize("case", ["centre_16_9", "centre_8_1", "bottom_0_2", "top_30_8"])
def test_trials_keep_the_search_code_from_its_counts(case):
    counts, result = counts_of(case)
    code, fault, loads = trim_search.trials(counts)
    assert (code, fault) == (result.code, False)
    assert loads == list(result.visited)


def test_trials_clear_a_bit_on_a_tie():
    # references 1000 + 600, then five trials read exactly 1600 and clear every bit
    code, fault, _ = trim_search.trials([1000, 600] + [1000, 600] * 5)
    assert (code, fault) == (0, False)
    code, _, _ = trim_search.trials([1000, 600] + [1000, 601] * 5)
    assert code == 31


def test_trials_fault_on_an_implausible_count():
    code, fault, loads = trim_search.trials([1000, 600, 1000, 100, 1000, 600])
    assert (code, fault) == (16, True)
    assert loads == ["ref0", "ref1", (16, 0), (16, 1)]


@pytest.mark.parametrize("counts", [[1000], [1000, 600] + [1000, 600] * 4 + [1000],
                                    [1000, 600] + [1000, 600] * 6])
def test_trials_fail_on_too_few_or_too_many_counts(counts):
    with pytest.raises(trim_search.PeriodError):
        trim_search.trials(counts)


def test_nominal_code_is_handed_over_before_the_walk_over_every_reading():
    period_of = Counted(trim_search.table_period_of(table("centre_16_9")))
    handed = []
    result = trim_search.search(period_of, on_nominal=lambda code: handed.append(
        (code, len(period_of.calls))))
    # once, after the references and five trials in both states, before the other walk
    assert handed == [(result.code, 12)] and result.code == 17
    assert len(period_of.calls) >= 12


def test_no_nominal_code_is_handed_over_on_a_fault():
    handed = []
    result = trim_search.search(from_edges(lambda load: 10.0), on_nominal=handed.append)
    assert result.fault and handed == []
