"""Tests of the func bench's judgement of FLAG, READY and WARN (saith.func)."""

import numpy as np
import pytest

from saith import func

US = 1e-6
VDD = 1.8
LEVEL = VDD / 2


def wave(case, flag_high, ready_high, warn_high=None, step=0.01 * US):
    """time, flag, ready, warn from functions of time that say whether each is high.

    WARN defaults to a macro that behaves: FLAG, or READY on a die above the WARN rise.
    """
    if warn_high is None:
        warn_high = lambda time: flag_high(time) or (ready_high(time) and case.warn)
    time = np.arange(0, case.stop + step / 2, step)
    levels = [np.where([high(t) for t in time], VDD, 0.0) for high in (flag_high, ready_high, warn_high)]
    return (time, *levels)


def chosen(name, rise=115.0, fall=75.0, warn_rise=101.0):
    return next(case for case in func.cases(rise, fall, warn_rise) if case.name == name)


def good_ready(case):
    t = case.times

    def high(time):
        first = t["t_en1"] + 14 * US <= time < t.get("t_en_off", 1.0)
        second = "t_en2" in t and time >= t["t_en2"] + 14 * US
        return first or second
    return high


def tripped(case):
    """When a macro that behaves holds the tripped state in each case."""
    t = case.times
    if case.name in ("hot", "hot_end"):
        return lambda time: True
    if "t_force_on" not in t:
        return lambda time: False
    start = t["t_force_on"] + 0.05 * US
    end = {"cool": t.get("t_en_off", 0) + 0.05 * US, "drop": t["t_force_off"] + 0.1 * US}.get(case.name, 1.0)
    return lambda time: start <= time < end


def test_cases_sit_either_side_of_each_trip():
    temps = {case.name: case.temp for case in func.cases(114.0, 76.0, 102.0)}
    assert temps == {"cool": 112.0, "hot": 116.0, "cold_end": -40, "hot_end": 140, "keep": 78.0, "drop": 74.0,
                     "warn_below": 100.0, "warn_above": 104.0}


def test_without_a_warn_rise_the_six_main_cases_leave_warn_unjudged():
    found = func.cases(114.0, 76.0)
    assert [case.name for case in found] == ["cool", "hot", "cold_end", "hot_end", "keep", "drop"]
    assert all(case.warn is None for case in found)
    case = found[2]
    ready = good_ready(case)
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time), ready, lambda time: False)
    assert func.judge(case, time, flag, ready_v, LEVEL) == (0, [])


def test_read_wave_takes_the_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(flag) v(ready) v(warn) v(vdd)\n0 1.8 0 1.8 1.8\n1e-6 0 1.8 1.8 1.8\n")
    time, warn = func.read_wave(path, ("v(warn)",))
    assert list(time) == [0, 1e-6] and list(warn) == [1.8, 1.8]
    time, flag, ready, vdd = func.read_wave(path)
    assert list(flag) == [1.8, 0] and list(ready) == [0, 1.8]
    with pytest.raises(func.BenchError, match="unreadable"):
        func.read_wave(path, ("v(trip)",))
    path.write_text("time v(flag) v(ready) v(vdd)\n0 1.8 x 1.8\n1e-6 0 1.8 1.8\n")
    with pytest.raises(func.BenchError, match="unreadable"):
        func.read_wave(path)


def test_warn_level_of_each_case():
    warn = {case.name: case.warn for case in func.cases(114.0, 76.0, 102.0)}
    assert warn == {"cool": 1, "hot": 1, "cold_end": 0, "hot_end": 1, "keep": 0, "drop": 0,
                    "warn_below": 0, "warn_above": 1}


@pytest.mark.parametrize("name", ["cool", "hot", "cold_end", "hot_end", "keep", "drop", "warn_below", "warn_above"])
def test_every_case_that_behaves(name):
    case = chosen(name)
    ready, held = good_ready(case), tripped(case)
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time) or held(time), ready)
    assert func.judge(case, time, flag, ready_v, LEVEL, warn) == (0, [])


@pytest.mark.parametrize("name, warn_high, errors", [("warn_below", True, 1), ("warn_below", False, 0),
                                                     ("warn_above", False, 1), ("warn_above", True, 0)])
def test_warn_either_side_of_its_rise(name, warn_high, errors):
    case = chosen(name)
    ready = good_ready(case)
    flag = lambda time: not ready(time)
    time, flag_v, ready_v, warn = wave(case, flag, ready, lambda time: flag(time) or warn_high)
    count, lines = func.judge(case, time, flag_v, ready_v, LEVEL, warn)
    assert count == errors
    assert all("cool after READY missed by WARN" in line for line in lines)


def test_warn_low_under_flag_counts_one():
    """A WARN dip while not ready, where FLAG is high: one error, at its time."""
    case = chosen("warn_above")
    ready = good_ready(case)
    dip = lambda time: 8.0 * US <= time < 8.1 * US
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time), ready,
                                     lambda time: not dip(time))
    count, lines = func.judge(case, time, flag, ready_v, LEVEL, warn)
    assert count == 1 and "WARN low while FLAG is high (first at 8.00 us)" in lines[0]


@pytest.mark.parametrize("skew", [-0.05, 0.05])
def test_warn_a_few_gates_off_flag_is_no_error(skew):
    """At READY on a cool die, WARN may fall a little before or after FLAG."""
    case = chosen("cold_end")
    ready = good_ready(case)
    edge = case.times["t_en1"] + 14 * US
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time), ready,
                                     lambda time: time < edge + skew * US)
    assert func.judge(case, time, flag, ready_v, LEVEL, warn) == (0, [])


def test_warn_that_stays_after_a_drop_counts():
    case = chosen("drop")
    ready, held = good_ready(case), tripped(case)
    t = case.times
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time) or held(time), ready,
                                     lambda time: not ready(time) or time >= t["t_force_on"])
    count, lines = func.judge(case, time, flag, ready_v, LEVEL, warn)
    assert count == 1 and "dropped after release missed by WARN" in lines[0]


def test_forcing_that_moves_flag_but_not_warn_is_an_error_not_a_bench_failure():
    case = chosen("keep")
    ready, held = good_ready(case), tripped(case)
    flag = lambda time: not ready(time) or held(time)
    time, flag_v, ready_v, warn = wave(case, flag, ready, lambda time: not ready(time))
    count, lines = func.judge(case, time, flag_v, ready_v, LEVEL, warn)
    assert count == 3
    assert "forced by TFORCE missed by WARN" in lines[0] and "WARN low while FLAG is high" in lines[-1]


def test_cool_case_with_a_dip_counts_one():
    case = chosen("cold_end")
    ready = good_ready(case)
    glitch = lambda time: 18 * US <= time < 18.1 * US
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time) or glitch(time), ready)
    count, lines = func.judge(case, time, flag, ready_v, LEVEL, warn)
    assert count == 1 and "cool after READY" in lines[0]


def test_ready_that_never_rises_counts():
    case = chosen("cold_end")
    time, flag, ready_v, warn = wave(case, lambda time: True, lambda time: False)
    count, lines = func.judge(case, time, flag, ready_v, LEVEL, warn)
    assert count == 1 and "never rose" in lines[0]


def test_hot_case_flag_must_never_drop():
    case = chosen("hot")
    ready = good_ready(case)
    time, flag, ready_v, warn = wave(case, lambda time: True, ready)
    assert func.judge(case, time, flag, ready_v, LEVEL, warn)[0] == 0
    dip = lambda time: 16.2 * US <= time < 16.3 * US
    time, flag, ready_v, warn = wave(case, lambda time: not dip(time), ready)
    assert func.judge(case, time, flag, ready_v, LEVEL, warn)[0] == 1


@pytest.mark.parametrize("name, keeps, errors", [("keep", True, 0), ("keep", False, 1), ("drop", False, 0), ("drop", True, 1)])
def test_release_keeps_or_drops(name, keeps, errors):
    case = chosen(name)
    ready = good_ready(case)
    t = case.times
    held = lambda time: time >= t["t_force_on"] + 0.05 * US and (keeps or time < t["t_force_off"] + 0.1 * US)
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time) or held(time), ready)
    assert func.judge(case, time, flag, ready_v, LEVEL, warn)[0] == errors


def test_forcing_that_does_not_act_fails_the_bench():
    case = chosen("drop")
    ready = good_ready(case)
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time), ready)
    with pytest.raises(func.BenchError, match="TFORCE did not force"):
        func.judge(case, time, flag, ready_v, LEVEL, warn)


def test_en_cycle_that_keeps_the_state_counts():
    """After EN low, the tripped state must be gone: a flag still high after the new READY is an error."""
    case = chosen("cool")
    ready = good_ready(case)
    t = case.times
    held = lambda time: time >= t["t_force_on"] + 0.05 * US
    time, flag, ready_v, warn = wave(case, lambda time: not ready(time) or held(time), ready)
    count, lines = func.judge(case, time, flag, ready_v, LEVEL, warn)
    assert count == 1 and "new READY" in lines[0]


def test_header_temperature_is_replaced():
    text = "* models\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert ".temp 113.0000" in func.header_at(text, 113.0)
    with pytest.raises(func.BenchError):
        func.header_at("* no temperature\n", 113.0)


def test_workers_one_a_case_unless_the_caller_shares_the_cores(monkeypatch):
    monkeypatch.delenv("SAITH_FUNC_JOBS", raising=False)
    assert func.jobs(6) == 6
    monkeypatch.setenv("SAITH_FUNC_JOBS", "2")
    assert func.jobs(6) == 2
    monkeypatch.setenv("SAITH_FUNC_JOBS", "9")
    assert func.jobs(6) == 6


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_workers_refuse_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("SAITH_FUNC_JOBS", text)
    with pytest.raises(func.BenchError):
        func.jobs(6)
