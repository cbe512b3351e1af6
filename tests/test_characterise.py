import math
from pathlib import Path

import pytest


from figtox.characterise import batch, combinational, sequential, session, writer
from figtox.characterise.corners import CharacterisationError, Corner, LIMITS, corners
from figtox.characterise.session import Job, Wave
from figtox.library.catalogue import PAD_LOADS, Cell, Register

VDD = 3.3
CORNER = Corner("test", "tt", VDD, 25)
INVERTER = Cell("ideal_inv", 1, ("A",), ("Y",), {"Y": "!A"})

# switches at 30% of the supply, a pull-up of twice the pull-down's resistance, and a leak from VDD to Y
IDEAL = """* ideal inverter
.subckt ideal_inv A Y VDD VSS
sup VDD Y VSS A up
sdown Y VSS A VSS down
cgate A VSS 5f
rleak VDD Y 1g
.model up sw vt=-0.99 vh=0 ron=10k roff=1e15
.model down sw vt=0.99 vh=0 ron=5k roff=1e15
.ends ideal_inv
"""


def job(tmp_path, kind, text=IDEAL, **more):
    netlist = tmp_path / "ideal_inv.spice"
    netlist.write_text(text)
    return Job(kind, INVERTER, CORNER, netlist, tmp_path / kind, models=(), slews=(100e-12,), loads=(50e-15,), **more)


def test_ideal_inverter_delay_is_rc_ln2(tmp_path):
    arc = session.arcs(INVERTER)[0]
    ramp = 100e-12 / 0.6

    # a rising input passes 30% of the swing 0.2 ramp ahead of its 50% point, and a falling one 0.2 ramp after it
    offset = 0.2 * ramp
    wanted = {1: (10e3 * 50e-15 * math.log(2) + offset, 10e3 * 50e-15 * math.log(4)),
              0: (5e3 * 50e-15 * math.log(2) - offset, 5e3 * 50e-15 * math.log(4))}
    for edge, (delay, transition) in wanted.items():
        tables = combinational.characterise_arc(job(tmp_path, "arc", arc=arc, edge=edge, start=arc.starts[edge][0]))
        assert tables["delay"][0][0] == pytest.approx(delay, rel=0.03)
        assert tables["transition"][0][0] == pytest.approx(transition, rel=0.03)
        assert abs(tables["energy"][0][0]) < 0.01 * 50e-15 * VDD ** 2


def test_ideal_inverter_capacitance_and_leakage(tmp_path):
    assert combinational.characterise_capacitance(job(tmp_path, "capacitance", pin="A")) == pytest.approx({"rise": 5e-15, "fall": 5e-15}, rel=0.01)
    leakage = combinational.characterise_leakage(job(tmp_path, "leakage"))
    assert leakage[(1,)] == pytest.approx(VDD ** 2 / 1e9, rel=0.01)
    assert abs(leakage[(0,)]) < 1e-3 * VDD ** 2 / 1e9


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(a) v(y)\n 0 0 3.3\n 1e-12 0 3.#\n")
    with pytest.raises(CharacterisationError, match="garbled at line 3"):
        session.read_wave(path, ["v(a)", "v(y)"])
    path.write_text(" time v(y)\n 0 3.3\n")
    with pytest.raises(CharacterisationError, match=r"has the columns time v\(y\), not time v\(a\) v\(y\)"):
        session.read_wave(path, ["v(a)", "v(y)"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="ngspice wrote no"):
        session.read_wave(tmp_path / "run0.txt", ["v(a)"])


def test_ngspice_error_and_missing_netlist_fail(tmp_path):
    broken = IDEAL.replace("ron=5k", "ron=5k\nxbad Y VSS nosuchcell")
    with pytest.raises(CharacterisationError, match="ngspice"):
        combinational.characterise_leakage(job(tmp_path, "leakage", text=broken))
    missing = job(tmp_path, "leakage")
    missing.netlist.unlink()
    with pytest.raises(CharacterisationError, match="is missing"):
        combinational.characterise_leakage(missing)


def test_default_group_takes_delay_and_slew_each_from_its_own_state():
    slow = {"delay": [[2e-10]], "transition": [[4e-11]], "energy": [[1e-14]]}
    sharp = {"delay": [[1e-10]], "transition": [[9e-11]], "energy": [[3e-14]]}
    wanted = {"delay": [[2e-10]], "transition": [[9e-11]], "energy": [[3e-14]]}
    assert combinational.greatest([slow, sharp]) == wanted
    assert combinational.greatest([sharp, slow]) == wanted


def test_xor_arc_has_a_group_for_each_state_and_a_default(tmp_path):
    xor = Cell("xor", 1, ("A", "B"), ("X",), {"X": "A^B"})
    arc = next(arc for arc in session.arcs(xor) if arc.pin == "B")
    assert arc.states(xor.inputs) == {(("A", 0),): "positive_unate", (("A", 1),): "negative_unate"}

    # with A high the rising output is slower, with A low the falling output has the longer slew
    size = (len(session.SLEWS), len(session.LOADS))

    def tables(delay, transition):
        return {"delay": [[delay] * size[1]] * size[0], "transition": [[transition] * size[1]] * size[0],
                "energy": [[1e-14] * size[1]] * size[0]}

    found = {"arcs": {(arc, 1): {(("A", 0),): tables(1e-10, 5e-11), (("A", 1),): tables(3e-10, 6e-11)},
                      (arc, 0): {(("A", 0),): tables(1e-10, 4e-10), (("A", 1),): tables(2e-10, 9e-11)}}}
    text = "\n".join(writer.arc_groups(xor, arc, found))
    groups = text.split("timing () {")[1:]
    assert len(groups) == 3
    assert 'when : "!A"' in groups[0] and "positive_unate" in groups[0]
    assert 'when : "A"' in groups[1] and "negative_unate" in groups[1]
    assert "when" not in groups[2] and "non_unate" in groups[2]
    default = groups[2].split("internal_power")[0]
    assert '"0.3, ' in default.split("cell_rise")[1].split("rise_transition")[0]
    assert '"0.4, ' in default.split("fall_transition")[1]
    assert '"0.2, ' in default.split("cell_fall")[1].split("fall_transition")[0]


def test_missing_state_fails():
    xor = Cell("xor", 1, ("A", "B"), ("X",), {"X": "A^B"})
    arc = next(arc for arc in session.arcs(xor) if arc.pin == "B")
    rows = [[1e-10] * len(session.LOADS)] * len(session.SLEWS)
    tables = {"delay": rows, "transition": rows, "energy": rows}
    found = {"arcs": {(arc, 1): {(("A", 0),): tables}, (arc, 0): {(("A", 0),): tables, (("A", 1),): tables}}}
    with pytest.raises(CharacterisationError, match="rise tables of some side states are missing"):
        writer.arc_groups(xor, arc, found)


def test_greatest_capacitance_in_both_orders():
    assert combinational.greatest_capacitance([(1, 2e-15), (1, 3e-15), (0, 4e-15)]) == {"rise": 3e-15, "fall": 4e-15}
    assert combinational.greatest_capacitance([(0, 4e-15), (1, 3e-15), (1, 2e-15)]) == {"rise": 3e-15, "fall": 4e-15}


def test_edge_timing_takes_the_last_crossing():
    # Y rises past 50%, dips back and rises again, so the edge ends at the second crossing
    time = (0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10)
    wave = Wave(time, {"v(a)": (3.3, 3.3, 0, 0, 0, 0, 0), "v(y)": (0, 0, 2.0, 1.0, 3.3, 3.3, 3.3)})
    delay, transition = session.edge_timing(wave, "A", "Y", 1, VDD, "test")
    assert delay == pytest.approx(3e-10 + 0.65 / 2.3 * 1e-10 - 1.5e-10)
    assert transition == pytest.approx((3e-10 + 1.64 / 2.3 * 1e-10) - (1e-10 + 0.66 / 2.0 * 1e-10))


def test_arcs_follow_the_function():
    nand = session.arcs(Cell("nand", 1, ("A", "B"), ("Y",), {"Y": "!(A&B)"}))
    assert [(arc.name, arc.sense, arc.starts) for arc in nand] == [
        ("A-Y", "negative_unate", (((0, 1),), ((1, 1),))), ("B-Y", "negative_unate", (((1, 0),), ((1, 1),)))]
    xor = session.arcs(Cell("xor", 1, ("A", "B"), ("X",), {"X": "A ^ B"}))
    assert {arc.sense for arc in xor} == {"non_unate"}
    slice_ = session.arcs(Cell("slice", 1, ("A1", "A2"), ("R1", "R2"), {"R1": "A1 | A2", "R2": "A1"}))
    assert [arc.name for arc in slice_] == ["A1-R1", "A2-R1", "A1-R2"]


def test_wrong_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n')
    with pytest.raises(CharacterisationError, match="nokit"):
        corners(limits)


def test_corners_come_from_the_limits():
    limits = Path(__file__).resolve().parent.parent / LIMITS
    found = {corner.name: corner for corner in corners(limits)}
    assert found["slow_3p0V_125C"].models()[1] == ".lib cornerMOShv.lib mos_ss"
    assert found["fast_3p6V_m40C"].res == "bcs"




def test_jobs_are_ordered_by_transistor_runs(tmp_path):
    netlist = tmp_path / "ideal_inv.spice"
    netlist.write_text("X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\nX1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u\nCw0 A Y 1f\n")
    assert combinational.devices(netlist) == 2
    assert combinational.devices(tmp_path / "missing.spice") == 0
    arc = session.arcs(INVERTER)[0]
    grid = Job("arc", INVERTER, CORNER, netlist, tmp_path / "grid", models=(), arc=arc)
    point = Job("arc", INVERTER, CORNER, netlist, tmp_path / "point", models=(), arc=arc, slews=(1e-10,), loads=(1e-15,))
    pin = Job("capacitance", INVERTER, CORNER, netlist, tmp_path / "pin", models=(), pin="A")
    leakage = Job("leakage", INVERTER, CORNER, netlist, tmp_path / "leakage", models=())
    assert combinational.expected(grid) == 2 * len(session.SLEWS) * len(session.LOADS)
    assert batch.longest_first([leakage, point, grid, pin]) == [grid, pin, leakage, point]


def test_fills_carry_area_and_supplies():
    lines = writer.fill_group(Cell("figtox_fill_2", 2), 2 * 0.48 * 5.88)
    text = "\n".join(lines)
    assert "area : 5.6448;" in text and "is_filler_cell : true;" in text and "dont_use : true;" in text
    assert "pg_pin (VDD)" in text and "pg_pin (VSS)" in text and "pin (" not in text.replace("pg_pin", "")


PAD = Cell("pad_buf", 36, ("A",), ("X",), {"X": "A"}, loads=PAD_LOADS, drive=16)


def buffer_results(cell, columns=None):
    arc = session.arcs(cell)[0]
    rows = [[1e-10] * (columns or len(cell.loads))] * len(session.SLEWS)
    tables = {"delay": rows, "transition": rows, "energy": rows}
    return {"arcs": {(arc, edge): {(): tables} for edge in (0, 1)}, "capacitance": {"A": {"rise": 2e-14, "fall": 2e-14}},
            "leakage": {(0,): 1e-12, (1,): 1e-12}}


def test_a_cell_with_its_own_index_writes_its_own_template_and_max_capacitance():
    plain = Cell("plain_buf", 5, ("A",), ("X",), {"X": "A"})
    twin = Cell("pad_twin", 36, ("A",), ("X",), {"X": "A"}, loads=PAD_LOADS)
    cells = [plain, PAD, twin]
    text = writer.liberty(CORNER, cells, {cell.name: buffer_results(cell) for cell in cells}, 0.48, 5.88)
    head, plain_group, pad_group, twin_group = text.split("  cell (")
    assert head.count("lu_table_template (delay_8x8)") == 1 and head.count("lu_table_template (delay_8x8_10000ff)") == 1
    assert head.count("power_lut_template (energy_8x8_10000ff)") == 1
    own = head.split("lu_table_template (delay_8x8_10000ff)")[1].split("}")[0]
    assert 'index_2 ("10, 30, 100, 300, 1000, 2000, 5000, 10000")' in own

    assert "max_capacitance : 300;" in plain_group and "cell_rise (delay_8x8)" in plain_group
    for group in (pad_group, twin_group):
        assert "max_capacitance : 10000;" in group
        assert "cell_rise (delay_8x8_10000ff)" in group and "rise_power (energy_8x8_10000ff)" in group
        assert "(delay_8x8)" not in group and "(energy_8x8)" not in group


def test_an_index_of_the_wrong_length_fails():
    with pytest.raises(ValueError, match="8 points, not 7"):
        Cell("short", 1, ("A",), ("X",), {"X": "A"}, loads=PAD_LOADS[:-1])
    with pytest.raises(ValueError, match="must rise"):
        Cell("falling", 1, ("A",), ("X",), {"X": "A"}, loads=tuple(reversed(PAD_LOADS)))

    # tables one load short of the cell's own index
    arc = session.arcs(PAD)[0]
    with pytest.raises(CharacterisationError, match="is not 8 by 8"):
        writer.arc_groups(PAD, arc, buffer_results(PAD, columns=7))


def test_jobs_carry_the_cells_own_index(tmp_path):
    jobs = combinational.plan([INVERTER, PAD], [CORNER], tmp_path)
    arcs = {job.cell.name: job.loads for job in jobs if job.kind == "arc"}
    assert arcs["ideal_inv"] == pytest.approx([load * 1e-15 for load in session.LOADS])
    assert arcs["pad_buf"] == pytest.approx([load * 1e-15 for load in PAD_LOADS])


def test_a_run_settles_for_the_load_over_the_drive():
    heavy = session.Run((0,), "A", 20e-12, 10e-12)
    start = session.LEAD + session.ramp(20e-12)
    assert session.length(heavy) == pytest.approx(start + 1e-6)
    assert session.length(heavy, 16) == pytest.approx(start + 62.5e-9)

    # the floor holds at light loads
    light = session.Run((0,), "A", 20e-12, 10e-15)
    assert session.length(light, 16) == pytest.approx(start + session.SETTLE)


def test_a_register_with_its_own_index_is_refused(tmp_path):
    register = Cell("own_dff", 30, ("D", "CLK", "RESET_B"), ("Q",), {"Q": "IQ"}, Register("Q", "D", "CLK", "RESET_B"),
                    loads=PAD_LOADS)
    with pytest.raises(CharacterisationError, match="keep the library's load index"):
        sequential.plan([register], [CORNER], tmp_path)


def ramp_wave(step, rise=(1e-9, 2e-9), end=4e-9):
    """Y rising straight from 0 at rise[0] to VDD at rise[1], sampled every step."""
    count = round(end / step)
    time = tuple(k * step for k in range(count + 1))
    share = [min(max((at - rise[0]) / (rise[1] - rise[0]), 0), 1) for at in time]
    return Wave(time, {"v(y)": tuple(VDD * value for value in share)})


def refined(coarse, finer):
    """A simulate_runs that gives the coarse wave first and the finer one after, and records its calls."""
    calls = []

    def simulate_runs(job, runs, caps=None, ends=None):
        calls.append((caps, ends))
        return [coarse if caps is None else finer for _ in runs]
    return simulate_runs, calls


def window(k, wave):
    return *session.edge_window(wave, "Y", 1, VDD, "test"), 1.5e-9


def arc_job(tmp_path):
    arc = session.arcs(INVERTER)[0]
    return job(tmp_path, "arc", arc=arc, edge=1, start=arc.starts[1][0])


def test_a_coarse_edge_is_run_again_finer_to_past_its_end(tmp_path):
    coarse, finer = ramp_wave(0.1e-9), ramp_wave(0.02e-9)
    simulate_runs, calls = refined(coarse, finer)
    waves, timing = session.resolved(arc_job(tmp_path), ["run"], window, simulate_runs)
    assert waves == [coarse] and timing == [finer]
    (start, end), edge = (1.2e-9, 1.8e-9), 0.6e-9
    assert calls[1][0] == pytest.approx([edge / session.FINER_STEPS])
    assert calls[1][1] == pytest.approx([end + edge]) and len(calls) == 2


def test_the_finer_run_lasts_an_edge_past_an_input_that_crosses_after_the_output(tmp_path):
    simulate_runs, calls = refined(ramp_wave(0.1e-9), ramp_wave(0.02e-9))
    session.resolved(arc_job(tmp_path), ["run"], lambda k, wave: (*window(k, wave)[:2], 3e-9), simulate_runs)
    assert calls[1][1] == pytest.approx([3.6e-9])


def test_a_resolved_edge_is_not_run_again(tmp_path):
    fine = ramp_wave(0.6e-9 / (session.EDGE_STEPS + 1))
    simulate_runs, calls = refined(fine, None)
    assert session.resolved(arc_job(tmp_path), ["run"], window, simulate_runs) == ([fine], [fine]) and len(calls) == 1


def test_an_edge_that_stays_coarse_fails(tmp_path):
    coarse = ramp_wave(0.1e-9)
    simulate_runs, calls = refined(coarse, coarse)
    with pytest.raises(CharacterisationError, match="after 3 finer runs"):
        session.resolved(arc_job(tmp_path), ["run"], window, simulate_runs)
    assert len(calls) == 1 + session.REFINEMENTS


def test_the_widest_step_is_the_one_that_reaches_into_the_span():
    wave = Wave((0, 1e-10, 5e-10, 6e-10, 1e-9), {})
    assert wave.widest(5.5e-10, 5.8e-10) == pytest.approx(1e-10)
    assert wave.widest(4e-10, 5.5e-10) == pytest.approx(4e-10)
    assert wave.widest(0.5e-10, 6e-10) == pytest.approx(4e-10)


def test_an_output_off_its_rails_fails():
    time = (0, 1e-9, 2e-9)
    with pytest.raises(CharacterisationError, match="away from the fall rail"):
        session.settled(Wave(time, {"v(y)": (1.0, 3.3, 3.3)}), "Y", 1, VDD, "test")
    with pytest.raises(CharacterisationError, match="has not settled at the rise rail"):
        session.settled(Wave(time, {"v(y)": (0, 2.0, 3.2)}), "Y", 1, VDD, "test")
    session.settled(Wave(time, {"v(y)": (0, 2.0, 3.29)}), "Y", 1, VDD, "test")
