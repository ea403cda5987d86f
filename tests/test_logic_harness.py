"""Logic testbench stimulus and parameter sets"""
import json
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "benches" / "logic"))
sys.path.insert(0, str(REPOSITORY / "benches"))

import plant_cases  # noqa: E402
import stimulus  # noqa: E402
from stimulus import (COUNT, STATUS, FeedbackView, IdealFeedback, InputSchedule, RegisterPort,  # noqa: E402
                      StimulusError, count_difference, differences, picoseconds)


def transitions(source, until_s):
    found = []
    while not found or found[-1][0] < until_s:
        found.append(source.next_transition())
    return found


def count_over(source, reference_cycles, skip_cycles=3):
    """f/8 count over a number of reference cycles, from the inputs that a controller would see."""
    view = FeedbackView()
    reads = []
    while len(reads) < skip_cycles + reference_cycles + 1:
        _, changes = source.next_transition()
        if changes.get("ref_in") == 1:
            reads.append(view.count)
        for signal, level in changes.items():
            view.drive(signal, level)
    return count_difference(reads[-1], reads[skip_cycles])


# Ideal feedback source

def test_johnson_order_and_timing():
    source = IdealFeedback(fb_phase_s=1e-9)
    view = FeedbackView()
    states = []
    for time_s, changes in transitions(source, 30e-9):
        for signal, level in changes.items():
            view.drive(signal, level)
        if "state0" in changes or "state1" in changes:
            states.append((round(time_s * 1e12), view.state_index))
    # 11 at the rising fb edge (11 ns), then 10, 00 at the falling edge, 01
    assert states[:5] == [(8500, 3), (11000, 0), (13500, 1), (16000, 2), (18500, 3)]


def test_dn_pulse_follows_fb():
    source = IdealFeedback(fb_phase_s=2e-9, dn_delay_s=0.3e-9, dn_width_s=0.5e-9)
    edges = [(round(t * 1e12), changes) for t, changes in transitions(source, 20e-9)]
    fb_rise = next(t for t, changes in edges if changes.get("fb") == 1)
    dn_rise = next(t for t, changes in edges if changes.get("dn") == 1)
    dn_fall = next(t for t, changes in edges if changes.get("dn") == 0)
    assert (fb_rise, dn_rise, dn_fall) == (12000, 12300, 12800)


def test_count_at_lock_frequency():
    assert count_over(IdealFeedback(fb_phase_s=1e-9), 128) == 512


@pytest.mark.parametrize("offset, expected", [(+2e-3, (513,)), (-2e-3, (510, 511))])
def test_count_follows_fb_frequency(offset, expected):
    # 512 x 1.002 = 513.0 and 512 x 0.998 = 510.98
    assert count_over(IdealFeedback(fb_frequency_hz=100e6 * (1 + offset), fb_phase_s=1e-9), 128) in expected


def test_ideal_source_counts_like_view():
    source = IdealFeedback(fb_phase_s=0.7e-9)
    view = FeedbackView()
    for _, changes in transitions(source, 2e-6):
        for signal, level in changes.items():
            view.drive(signal, level)
    assert view.count == source.count_f8()
    # fb rises at 10.7 ns and every 10 ns after, the last at 1990.7 ns
    assert view.fb_rises == 199


def test_ideal_source_refuses_bad_phase():
    with pytest.raises(StimulusError):
        IdealFeedback(fb_phase_s=-9e-9)


# Counting

def test_count_rollover():
    assert count_difference(5, 4090) == 11
    assert count_difference(4090, 5) == 4085


def test_view_ignores_repeated_levels():
    view = FeedbackView()
    view.drive("state0", 1)
    view.drive("state0", 1)
    view.drive("fb", 1)
    view.drive("fb", 1)
    assert (view.steps, view.fb_rises) == (1, 1)


# Input schedule

def test_delays_apply_per_port():
    schedule = InputSchedule({"state0": 1e-9, "fb": 0.5e-9})
    schedule.add(10e-9, {"fb": 1, "state0": 0, "dn": 1, "up": 1})
    groups = []
    while (group := schedule.pop_group(10**6)) is not None:
        groups.append(group)
    assert groups == [(10000, [("dn", 1)]), (10500, [("fb", 1)]), (11000, [("state0", 0)])]


def test_reference_edge_is_driven_alone():
    schedule = InputSchedule()
    schedule.add(20e-9, {"fb": 1})
    schedule.add(20.0004e-9, {"ref_in": 1})
    assert schedule.pop_group(10**6) == (20000, [("ref_in", 1)])
    assert schedule.pop_group(10**6) == (20001, [("fb", 1)])


def test_schedule_waits_for_its_time():
    schedule = InputSchedule({"fb": 2e-9})
    schedule.add(1e-9, {"fb": 1})
    assert schedule.pop_group(2999) is None
    assert schedule.pop_group(3000) == (3000, [("fb", 1)])


def test_schedule_refuses_negative_and_unknown_delays():
    with pytest.raises(StimulusError):
        InputSchedule({"fb": -1e-9})
    with pytest.raises(StimulusError):
        InputSchedule({"clk": 1e-9})


def test_picoseconds_round():
    assert picoseconds(1.2344e-9) == 1234
    assert picoseconds(1.2346e-9) == 1235
    with pytest.raises(StimulusError):
        picoseconds(float("nan"))


# Register port

def test_write_then_read():
    port = RegisterPort(walk=False)
    write = port.write(5, 0x40)
    read = port.read(COUNT)
    assert port.inputs() == (5, 0x40, 1)
    port.edge((5, 0x40, 1), 0x11)
    assert write["done"] and not read["done"]
    assert port.inputs() == (COUNT, 0, 0)
    port.edge((COUNT, 0, 0), 0x80)
    assert read["done"] and read["data"] == 0x80
    assert port.inputs() == (STATUS, 0, 0)


def test_access_waits_for_its_inputs():
    port = RegisterPort(walk=False)
    write = port.write(1, 0x8C)
    port.edge((STATUS, 0, 0), 0)
    assert not write["done"]
    port.edge((1, 0x8C, 1), 0)
    assert write["done"]


def test_idle_address_walks():
    port = RegisterPort()
    seen = []
    for _ in range(17):
        inputs = port.inputs()
        seen.append(inputs[0])
        port.edge(inputs, 0)
    assert seen[:3] == [STATUS, 5, 6] and seen[16] == STATUS


def test_access_out_of_range():
    with pytest.raises(StimulusError):
        RegisterPort().write(16, 0)
    with pytest.raises(StimulusError):
        RegisterPort().write(0, 256)


# Comparison

def test_differences():
    found = differences({"band": 7, "dac": 32, "cp_en": None}, {"band": 7, "dac": 33, "cp_en": 0},
                        ["band", "dac", "cp_en"])
    assert found == [("dac", 32, 33), ("cp_en", None, 0)]


def test_record_needs_checks_and_end(tmp_path):
    record = stimulus.CaseRecord("example", tmp_path)
    assert not record.passed
    record.check("locked", True)
    assert not record.passed
    record.finished = True
    assert record.passed
    record.check("band", False)
    record.write()
    written = json.loads((tmp_path / "example.json").read_text())
    assert written["passed"] is False and written["checks"][1] == {"check": "band", "passed": False}


# Parameter sets

def test_missing_parameter_set(tmp_path):
    with pytest.raises(StimulusError):
        stimulus.load_parameters(tmp_path / "plant_typical.json")


def test_garbled_parameter_set(tmp_path):
    path = tmp_path / "plant_typical.json"
    path.write_text('{"provenance": {"generated": true}, "r_ohm": 12')
    with pytest.raises(StimulusError):
        stimulus.load_parameters(path)


def test_parameter_set_without_provenance(tmp_path):
    path = tmp_path / "plant_typical.json"
    path.write_text('{"r_ohm": 12200.0}')
    with pytest.raises(StimulusError):
        stimulus.load_parameters(path)


def made_up_run(folder, corners=plant_cases.CORNERS):
    for corner in corners:
        path = plant_cases.source_path(folder, corner)
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"corner": corner, "r_ohm": 12200.0,
                                    "provenance": {"generator": "benches/model_bench.py", "corner": corner}}))


def test_generator_marks_its_files(tmp_path):
    run = tmp_path / "run"
    made_up_run(run)
    written = plant_cases.generate(run, folder=tmp_path / "cases", check=False)
    assert [path.name for path in written] == ["plant_typical.json", "plant_slow.json", "plant_fast.json"]
    content = json.loads(written[1].read_text())
    assert content["provenance"]["generated"] is True
    assert content["provenance"]["generator"] == "benches/plant_cases.py"
    assert content["provenance"]["source_file"].endswith("spec/model/slow/plant.json")
    assert content["provenance"]["model_bench"] == {"generator": "benches/model_bench.py", "corner": "slow"}
    assert plant_cases.strip_provenance(content) == {"corner": "slow", "r_ohm": 12200.0}


def test_generator_names_its_command_and_commit(tmp_path):
    run = tmp_path / "run"
    made_up_run(run, corners=("fast",))
    written = plant_cases.generate(run, folder=tmp_path / "cases", corners=("fast",), check=False,
                                   command="make plant", revision="0123abc")
    provenance = json.loads(written[0].read_text())["provenance"]
    assert provenance["command"] == "make plant"
    assert provenance["commit"] == "0123abc"


def test_generator_refuses_missing_and_garbled_runs(tmp_path):
    run = tmp_path / "run"
    made_up_run(run, corners=("typical",))
    with pytest.raises(plant_cases.CaseError):
        plant_cases.generate(run, folder=tmp_path / "cases", check=False)
    plant_cases.source_path(run, "typical").write_text("{not json")
    with pytest.raises(plant_cases.CaseError):
        plant_cases.generate(run, folder=tmp_path / "cases", corners=("typical",), check=False)


def test_generator_refuses_its_own_output(tmp_path):
    run = tmp_path / "run"
    made_up_run(run, corners=("typical",))
    source = plant_cases.source_path(run, "typical")
    source.write_text(json.dumps({"provenance": {"generator": "benches/plant_cases.py"}, "r_ohm": 1.0}))
    with pytest.raises(plant_cases.CaseError):
        plant_cases.read_plant(source)
