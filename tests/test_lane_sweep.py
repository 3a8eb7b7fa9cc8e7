import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SPEC = importlib.util.spec_from_file_location("lane_sweep", ROOT / "benches" / "lane_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

# errors start at 100 below and at 118 above the trained code 110
KNOWN = [(100, 5), (103, 0), (106, 0), (110, 0), (114, 0), (118, 2), (122, 64)]


# ERROR-FREE RANGE

def test_margins_find_the_known_edges():
    low, high = sweep.margins(dict(KNOWN), 110)
    assert low == sweep.Side(clean=103, first=100, counted=True)
    assert high == sweep.Side(clean=114, first=118, counted=True)


def test_margins_do_not_depend_on_the_order_of_the_codes():
    assert sweep.margins(dict(reversed(KNOWN)), 110) == sweep.margins(dict(KNOWN), 110)
    shuffled = dict([KNOWN[index] for index in (5, 1, 6, 3, 0, 4, 2)])
    assert sweep.margins(shuffled, 110) == sweep.margins(dict(KNOWN), 110)


def test_margins_take_the_nearest_error_over_a_larger_one_further_out():
    low, high = sweep.margins({0: 64, 20: 1, 31: 0, 40: 3, 63: 70}, 31)
    assert (low.first, high.first) == (20, 40)


def test_a_side_without_errors_runs_to_the_end_of_the_range_swept():
    low, high = sweep.margins({0: 0, 16: 0, 31: 0, 48: 0, 63: 0}, 31)
    assert low == sweep.Side(clean=0, first=None, counted=True)
    assert high == sweep.Side(clean=63, first=None, counted=True)


def test_a_run_that_counted_nothing_ends_its_side():
    low, high = sweep.margins({100: 0, 103: None, 110: 0, 114: 0}, 110)
    assert low == sweep.Side(clean=110, first=103, counted=False)
    assert high == sweep.Side(clean=114, first=None, counted=True)


@pytest.mark.parametrize("errors, trained", [
    ({}, 110),
    ([(110, 0)], 110),
    ({103: 0, 114: 0}, 110),
    ({103: 0, 110: 3, 114: 0}, 110),
    ({103: 0, 110: None, 114: 0}, 110),
    ({103: -1, 110: 0}, 110),
    ({103: 1.5, 110: 0}, 110),
    ({103: math.nan, 110: 0}, 110),
    ({103: "2", 110: 0}, 110),
    ({103: True, 110: 0}, 110),
    ({"103": 0, 110: 0}, 110),
])
def test_margins_refuse_a_missing_or_garbled_sweep(errors, trained):
    with pytest.raises(sweep.SweepError):
        sweep.margins(errors, trained)


# CODES

def test_dqs_codes_follow_the_trained_code_and_stop_at_the_last_code():
    trained = sweep.lane.Codes(boost=5, vref=31, dqs=120, swap=0)
    codes = sweep.sweep_codes("dqs", trained)
    assert codes == sorted(codes) and 120 in codes
    assert codes[0] == 120 + min(sweep.DQS_OFFSETS) and codes[-1] <= 127


def test_vref_codes_hold_the_trained_code_and_refuse_one_past_the_dac():
    trained = sweep.lane.Codes(boost=5, vref=33, dqs=110, swap=0)
    assert 33 in sweep.sweep_codes("vref", trained)
    with pytest.raises(sweep.SweepError):
        sweep.sweep_codes("vref", trained, [0, 64])


def test_the_trained_point_runs_first_and_once():
    trained = sweep.lane.Codes(boost=5, vref=31, dqs=110, swap=0)
    plan = {name: [sweep.dataclasses.replace(trained, **{name: code})
                   for code in sweep.sweep_codes(name, trained)] for name in ("dqs", "vref")}
    order = [sweep.point_name(codes) for codes in sweep.schedule(plan, trained)]
    assert order[0] == sweep.point_name(trained)
    assert len(order) == len(set(order)) == sum(len(points) for points in plan.values()) - 1


# PLOT

def test_clock_offsets_are_unwrapped_about_the_trained_code():
    offsets = sweep.unwrapped([150.0, -250.0 + 10, -150.0, -50.0, 50.0, 150.0, -250.0 + 10], 3)
    assert list(offsets) == pytest.approx([-350.0, -240.0, -150.0, -50.0, 50.0, 150.0, 260.0])
    with_gap = sweep.unwrapped([-200.0, math.nan, 0.0, 200.0, -200.0], 2)
    assert math.isnan(with_gap[1])
    assert list(with_gap[[0, 2, 3, 4]]) == pytest.approx([-200.0, 0.0, 200.0, 300.0])


# RECORD

def test_a_record_keeps_its_notes_and_nothing_else_of_the_old_text(tmp_path):
    record = tmp_path / "sweep_dqs.md"
    assert sweep.notes(record) == ""
    record.write_text("# Old\n\nold table\n\n## Notes\n\n- kept\n")
    assert sweep.notes(record) == "\n## Notes\n\n- kept\n"
    record.write_text("# Old\n\nno notes\n")
    assert sweep.notes(record) == ""
