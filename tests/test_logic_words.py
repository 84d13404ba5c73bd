# ------------------------------------------------------------------------------
# test_logic_words.py    Word histories and load spacing of the logic bench
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "logic"))

import words                                                     # noqa: E402


def history(*parts):
    """Entries from (state, railed flags, {index: events}) parts."""
    entries = []
    for state, flags, events in parts:
        entries += [(state, bool(flag), tuple(events.get(n, ()))) for n, flag in enumerate(flags)]
    return entries


def test_runs_and_their_lengths():
    trace = history(("bias", [1] * 3, {}), ("settle", [1] * 5, {}), ("bias", [0] * 2, {}))
    assert words.runs(trace) == [["bias", 3, 0], ["settle", 5, 3], ["bias", 2, 8]]
    assert words.run_lengths(trace, "bias") == [3, 2]
    assert words.run_lengths(trace, "check") == []


def test_event_words_from_entry_and_from_the_event_before():
    trace = history(("bias", [1] * 4, {}),
                    ("settle", [1] * 12, {4: ("settle_timed_out",), 11: ("settle_timed_out",)}),
                    ("fault", [1], {}))
    assert words.event_words(trace, "settle", "settle_timed_out") == [5, 7]
    assert words.event_words(trace, "settle", "lock_timed_out") == []


def test_low_words_ending_a_run():
    trace = history(("settle", [0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0], {}), ("acquire", [0] * 3, {}))
    assert words.low_before_exit(trace, "settle") == 4
    assert words.longest(trace, "settle", False) == 4
    assert words.longest(trace[:8], "settle", False) == 3
    # the last run counts alone
    trace = history(("check", [0, 0], {}), ("settle", [1], {}), ("check", [1, 0], {}))
    assert words.low_before_exit(trace, "check") == 1
    assert words.low_before_exit(trace, "ready") == 0


def test_longest_railed_run_in_one_state():
    trace = history(("ready", [1] * 255 + [0], {}), ("ready", [1] * 3, {}))
    assert words.longest(trace, "ready", True) == 255
    trace = history(("ready", [1] * 200, {}), ("settle", [1] * 100, {}))
    assert words.longest(trace, "ready", True) == 200


def test_loads_half_way_pass():
    passed, detail = words.deser_load([3950, 4050] * 50, 200)
    assert passed and "3950 to 4050" in detail


def test_load_on_a_word_clock_edge_fails():
    passed, detail = words.deser_load([3950] * 99 + [50], 200)
    assert not passed and "as near as 50 ps" in detail
    passed, detail = words.deser_load([50] * 100, 200)
    assert not passed and "100 loads" in detail


def test_missing_or_doubled_loads_fail():
    assert not words.deser_load([], 200)[0]
    assert not words.deser_load([3950] * 60, 200)[0]
    assert not words.deser_load([3950] * 200, 200)[0]
