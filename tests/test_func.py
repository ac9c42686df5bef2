"""Tests of the func bench's judgement of FLAG and READY (saith.func).

Synthetic waveforms with a known answer: a macro that behaves, and ones that break one
promise each (a dip after READY, a READY that never rises, a state that is not kept or not
dropped, a forcing that does not act).
"""

import numpy as np
import pytest

from saith import func

US = 1e-6
VDD = 1.8
LEVEL = VDD / 2


def wave(case, flag_high, ready_high, step=0.01 * US):
    """time, flag, ready from two functions of time that say whether each is high."""
    time = np.arange(0, case.stop + step / 2, step)
    flag = np.where([flag_high(t) for t in time], VDD, 0.0)
    ready = np.where([ready_high(t) for t in time], VDD, 0.0)
    return time, flag, ready


def chosen(name, rise=115.0, fall=75.0):
    return next(case for case in func.cases(rise, fall) if case.name == name)


def good_ready(case):
    t = case.times

    def high(time):
        first = t["t_en1"] + 14 * US <= time < t.get("t_en_off", 1.0)
        second = "t_en2" in t and time >= t["t_en2"] + 14 * US
        return first or second
    return high


def test_cases_sit_either_side_of_each_trip():
    temps = {case.name: case.temp for case in func.cases(114.0, 76.0)}
    assert temps == {"cool": 112.0, "hot": 116.0, "cold_end": -40, "hot_end": 140, "keep": 78.0, "drop": 74.0}


def test_cool_case_that_behaves():
    case = chosen("cool")
    ready = good_ready(case)
    t = case.times
    forced = lambda time: t["t_force_on"] + 0.05 * US <= time < t["t_en_off"] + 0.05 * US
    time, flag, ready_v = wave(case, lambda time: not ready(time) or forced(time), ready)
    assert func.judge(case, time, flag, ready_v, LEVEL) == (0, [])


def test_cool_case_with_a_dip_counts_one():
    case = chosen("cold_end")
    ready = good_ready(case)
    glitch = lambda time: 18 * US <= time < 18.1 * US
    time, flag, ready_v = wave(case, lambda time: not ready(time) or glitch(time), ready)
    count, lines = func.judge(case, time, flag, ready_v, LEVEL)
    assert count == 1 and "cool after READY" in lines[0]


def test_ready_that_never_rises_counts():
    case = chosen("cold_end")
    time, flag, ready_v = wave(case, lambda time: True, lambda time: False)
    count, lines = func.judge(case, time, flag, ready_v, LEVEL)
    assert count == 1 and "never rose" in lines[0]


def test_hot_case_flag_must_never_drop():
    case = chosen("hot")
    ready = good_ready(case)
    time, flag, ready_v = wave(case, lambda time: True, ready)
    assert func.judge(case, time, flag, ready_v, LEVEL)[0] == 0
    dip = lambda time: 16.2 * US <= time < 16.3 * US
    time, flag, ready_v = wave(case, lambda time: not dip(time), ready)
    assert func.judge(case, time, flag, ready_v, LEVEL)[0] == 1


@pytest.mark.parametrize("name, keeps, errors", [("keep", True, 0), ("keep", False, 1), ("drop", False, 0), ("drop", True, 1)])
def test_release_keeps_or_drops(name, keeps, errors):
    case = chosen(name)
    ready = good_ready(case)
    t = case.times
    held = lambda time: time >= t["t_force_on"] + 0.05 * US and (keeps or time < t["t_force_off"] + 0.1 * US)
    time, flag, ready_v = wave(case, lambda time: not ready(time) or held(time), ready)
    assert func.judge(case, time, flag, ready_v, LEVEL)[0] == errors


def test_forcing_that_does_not_act_fails_the_bench():
    case = chosen("drop")
    ready = good_ready(case)
    time, flag, ready_v = wave(case, lambda time: not ready(time), ready)
    with pytest.raises(func.BenchError, match="TFORCE did not force"):
        func.judge(case, time, flag, ready_v, LEVEL)


def test_en_cycle_that_keeps_the_state_counts():
    """After EN low, the tripped state must be gone: a flag still high after the new READY is an error."""
    case = chosen("cool")
    ready = good_ready(case)
    t = case.times
    held = lambda time: time >= t["t_force_on"] + 0.05 * US
    time, flag, ready_v = wave(case, lambda time: not ready(time) or held(time), ready)
    count, lines = func.judge(case, time, flag, ready_v, LEVEL)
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
