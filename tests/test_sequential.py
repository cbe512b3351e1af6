import math
from pathlib import Path

import pytest

from figtox.characterise import batch, sequential, session, writer
from figtox.characterise.corners import CharacterisationError, Corner, LIMITS, corners
from figtox.characterise.sequential import SearchError
from figtox.characterise.session import Wave
from figtox.library import catalogue
from figtox.library.catalogue import Register

REGISTER = Register("Q", "D", "CLK", "RESET_B")
ROOT = Path(__file__).resolve().parents[1]


def verdict(passed):
    return -math.inf if passed else math.inf


def boundary_at(limits, calls=None):
    """A batch evaluation with no figures that passes every value at or above each point's limit."""
    def evaluate(trials):
        if calls is not None:
            calls.append(len(trials))
        return {key: verdict(value >= limits[key[0]]) for key, value in trials.items()}
    return evaluate


def capture_at(limit, steepness=19e-12):
    """A figure like the flip-flop's: clock-to-Q pushed out as 1 + 0.119 ln(1 + steepness / (value - failed))
    times the unconstrained delay, 1.1 times at the limit, and no capture at or below `failed`."""
    failed = limit - steepness / (math.exp(0.1 / 0.119) - 1)

    def figure(value):
        if value <= failed:
            return math.inf
        return sequential.capture_figure(1 + 0.119 * math.log(1 + steepness / (value - failed)), 1.0)
    return figure


def counted(figure, limits, runs, figures=True):
    """A batch evaluation of figure(value - limit) that counts its runs, or gives only the verdicts."""
    def evaluate(trials):
        runs.extend(trials.values())
        found = {key: figure(value - limits[key[0]]) for key, value in trials.items()}
        return found if figures else {key: verdict(value <= 0) for key, value in found.items()}
    return evaluate


def test_search_ends_within_resolution_above_the_limit():
    found = sequential.search(boundary_at({"a": 2.03e-12}), {"a": 0.0})
    assert 2.03e-12 <= found["a"] <= 2.03e-12 + sequential.RESOLUTION


def test_limit_outside_the_first_bracket_is_found_by_widening():
    limits = {"late": 370e-12, "early": -420e-12}
    found = sequential.search(boundary_at(limits), {"late": 0.0, "early": 0.0})
    for point, limit in limits.items():
        assert limit <= found[point] <= limit + sequential.RESOLUTION


def test_a_widened_bracket_simulates_only_its_new_end():
    simulated = []

    def evaluate(trials):
        simulated.extend((key[0], value) for key, value in trials.items())
        return {key: verdict(value >= 370e-12) for key, value in trials.items()}

    found = sequential.search(evaluate, {"a": 0.0})
    assert 370e-12 <= found["a"] <= 370e-12 + sequential.RESOLUTION
    assert len(simulated) == len(set(simulated))
    assert simulated[:4] == [("a", -50e-12), ("a", 50e-12), ("a", 250e-12), ("a", 650e-12)]


def test_points_are_simulated_together():
    calls = []
    sequential.search(boundary_at({"a": 10e-12, "b": 30e-12}, calls), {"a": 0.0, "b": 0.0})
    assert calls[0] == 4 and max(calls) == 4


def test_a_search_that_never_fails_or_never_passes_fails():
    with pytest.raises(SearchError, match="no pass and failure"):
        sequential.search(lambda trials: {key: -1.0 for key in trials}, {"a": 0.0}, widenings=3)
    with pytest.raises(SearchError, match="no pass and failure"):
        sequential.search(lambda trials: {key: math.inf for key in trials}, {"a": 0.0}, widenings=3)


def test_a_bracket_whose_lower_end_alone_passes_fails():
    with pytest.raises(SearchError, match="passes and"):
        sequential.search(lambda trials: {key: verdict(key[1] == 0) for key in trials}, {"a": 0.0})


@pytest.mark.parametrize("limit", [-48e-12, -45e-12, 45e-12, 48e-12])
def test_a_figure_finds_the_limit_in_fewer_runs_than_bisection(limit):
    interpolated, bisected = [], []
    found = sequential.search(counted(capture_at(0.0), {"a": limit}, interpolated), {"a": 0.0})
    reference = sequential.search(counted(capture_at(0.0), {"a": limit}, bisected, figures=False), {"a": 0.0})
    assert limit <= found["a"] <= limit + sequential.RESOLUTION
    assert limit <= reference["a"] <= limit + sequential.RESOLUTION
    assert len(bisected) == 2 + math.ceil(math.log2(sequential.BRACKET / sequential.RESOLUTION))
    assert len(interpolated) < len(bisected)


def test_a_search_through_failed_captures_bisects_until_both_ends_have_figures():
    limit, runs = 40e-12, []
    figure = capture_at(0.0, steepness=5e-12)
    assert figure(-10e-12) == math.inf and figure(-50e-12) == math.inf
    found = sequential.search(counted(figure, {"a": limit}, runs), {"a": 0.0})
    assert limit <= found["a"] <= limit + sequential.RESOLUTION
    assert runs[:4] == [-50e-12, 50e-12, 0.0, 25e-12]


@pytest.mark.parametrize("failing, passing", [(1.0, -1e-6), (1e-4, -1e3)])
def test_a_misleading_figure_costs_less_than_two_and_a_half_bisections(failing, passing):
    def figure(value):
        return math.inf if value < -20e-12 else failing if value <= 0 else passing
    interpolated, bisected = [], []
    found = sequential.search(counted(figure, {"a": 30e-12}, interpolated), {"a": 0.0})
    sequential.search(counted(figure, {"a": 30e-12}, bisected, figures=False), {"a": 0.0})
    assert 30e-12 <= found["a"] <= 30e-12 + sequential.RESOLUTION
    assert len(interpolated) < 2.5 * len(bisected)


def test_the_capture_figure_changes_sign_at_the_push_out_limit():
    assert sequential.capture_figure(1.0999e-9, 1e-9) < 0 < sequential.capture_figure(1.1001e-9, 1e-9)
    assert sequential.capture_figure(2e-9, 1e-9) < 1


def test_a_capture_faster_than_the_unconstrained_one_has_a_figure_down_to_half_the_allowed_push_out():
    assert sequential.capture_figure(1e-9, 1e-9) == pytest.approx(-2)
    assert -math.inf < sequential.capture_figure(0.951e-9, 1e-9) < sequential.capture_figure(0.99e-9, 1e-9)
    assert sequential.capture_figure(0.949e-9, 1e-9) == -math.inf


@pytest.mark.parametrize("returned", [{("a", 0): math.nan, ("a", 1): -1.0}, {("a", 0): True, ("a", 1): False},
                                      {("a", 0): 1.0}, {("a", 0): 1.0, ("a", 1): -1.0, ("b", 0): 1.0}])
def test_a_garbled_or_missing_figure_fails(returned):
    with pytest.raises(SearchError):
        sequential.search(lambda trials: returned, {"a": 0.0})


def test_a_real_setup_point_agrees_with_bisection(tmp_path):
    netlist = ROOT / "build/extracted/figtox_dff_1.spice"
    assert netlist.exists(), "the flip-flop's extracted netlist is missing, and make extract writes it"
    corner = {corner.name: corner for corner in corners(ROOT / LIMITS)}["typ_3p3V_25C"]
    job = session.Job("setup_rise", catalogue.CELLS["figtox_dff_1"], corner, netlist, tmp_path / "setup_rise", corner.models())
    slews = [slew * 1e-9 for slew in sequential.CONSTRAINT_SLEWS]
    interpolated, bisected = [], []
    with sequential.start_session(job, sequential.SEARCH_OPTIONS) as active:
        evaluate = sequential.constraint_trials(active, job, slews)

        def counted_batch(runs, figures):
            def batch(trials):
                runs.extend(trials.values())
                found = evaluate(trials)
                return found if figures else {key: verdict(value <= 0) for key, value in found.items()}
            return batch

        found = sequential.search(counted_batch(interpolated, True), {(0, 0): 0.0})[0, 0]
        reference = sequential.search(counted_batch(bisected, False), {(0, 0): 0.0})[0, 0]
    assert abs(found - reference) <= 0.2e-12
    assert len(interpolated) < len(bisected)


def test_overlapping_edges_fail():
    stimulus = sequential.Stimulus((("CLK", 0),), (("CLK", 1e-9, 1e-10, 1), ("CLK", 1.05e-9, 1e-10, 0)), 1e-15, 3e-9, 0.0)
    with pytest.raises(CharacterisationError, match="overlap"):
        sequential.pwl(stimulus, "CLK", 3.3)


def test_edges_are_ramps_centred_on_their_crossing():
    stimulus = sequential.Stimulus((("D", 0),), (("D", 1e-9, 60e-12, 1),), 1e-15, 3e-9, 0.0)
    assert sequential.pwl(stimulus, "D", 3.3) == pytest.approx([0, 0, 0.95e-9, 0, 1.05e-9, 3.3])


def wave(values):
    time = tuple(k * 1e-10 for k in range(len(values)))
    return Wave(time, {"v(q)": tuple(values)})


def test_reached_takes_the_last_crossing_and_refuses_one_that_turns_back():
    assert sequential.reached(wave((0, 0, 3.3, 0, 3.3, 3.3)), "Q", 1, 3.3, 0.0) == pytest.approx(3.5e-10)
    assert sequential.reached(wave((0, 0, 3.3, 3.3, 0, 0)), "Q", 1, 3.3, 0.0) is None
    assert sequential.reached(wave((0, 0, 0, 0, 0, 0)), "Q", 1, 3.3, 0.0) is None


def test_stayed_refuses_a_glitch():
    assert sequential.stayed(wave((0, 0, 0.5, 0, 0, 0)), "Q", 0, 3.3, 0.0)
    assert not sequential.stayed(wave((0, 0, 2.0, 0, 0, 0)), "Q", 0, 3.3, 0.0)


def test_judge_gives_a_capture_its_figure_and_a_failed_capture_or_a_removal_none():
    stimulus = sequential.Stimulus((("Q", 0),), (), 1e-15, 6e-10, 0.0)
    rising = wave((0, 0, 3.3, 3.3, 3.3, 3.3))
    assert sequential.judge(rising, stimulus, REGISTER, 3.3, 0.0, 1, False, 1.4e-10) < 0
    assert 0 < sequential.judge(rising, stimulus, REGISTER, 3.3, 0.0, 1, False, 1.3e-10) < 1
    assert sequential.judge(rising, stimulus, REGISTER, 3.3, 0.0, 0, False, 1.4e-10) == math.inf
    assert sequential.judge(wave((0,) * 6), stimulus, REGISTER, 3.3, 0.0, 0, True, 1.4e-10) == -math.inf
    assert sequential.judge(rising, stimulus, REGISTER, 3.3, 0.0, 0, True, 1.4e-10) == math.inf


def test_constraint_runs_place_the_data_edge_on_the_right_side_of_the_clock():
    for kind, sign in (("setup_rise", -1), ("hold_rise", 1), ("recovery", -1), ("removal", 1)):
        stimulus, reference, wanted, keeps = sequential.constraint_run(REGISTER, kind, 50e-12, 20e-12, 20e-12)
        pin = REGISTER.clear if kind in ("recovery", "removal") else REGISTER.data
        tested = [edge for edge in stimulus.edges if edge[0] == pin and edge[1] > stimulus.levels]
        clock = [edge for edge in stimulus.edges if edge[0] == REGISTER.clock and edge[1] > stimulus.levels]
        assert clock[0][1] == pytest.approx(reference)
        assert tested[0][1] - reference == pytest.approx(sign * 50e-12)
        assert keeps == (kind == "removal")


def made_up_register():
    delay = [[(1 + slew) * 1e-10 + load * 1e-12 for load in range(len(session.LOADS))]
             for slew in range(len(session.SLEWS))]
    tables = {"delay": delay, "transition": delay, "energy": delay}
    constraint = [[(10 * row - column) * 1e-12 for column in range(4)] for row in range(4)]
    found = {kind: constraint for kind in sequential.CONSTRAINTS}
    found |= {"clock_rise": tables, "clock_fall": tables, "clear": tables,
              "clock_power": {"rise": [1e-14] * len(session.SLEWS), "fall": [2e-14] * len(session.SLEWS)},
              "pulse": {"clock_high": 2e-10, "clock_low": 1.5e-10, "clear_low": 1.7e-10},
              "leakage_register": {(("D", 0), ("CLK", 0), ("RESET_B", 1), ("Q", 1)): 1e-11,
                                   (("D", 1), ("CLK", 1), ("RESET_B", 0), ("Q", 0)): 2e-11}}
    found |= {pin: {"rise": 3e-15, "fall": 4e-15} for pin in ("D", "CLK", "RESET_B")}
    return found


def register_liberty(tmp_path, found):
    from figtox.library.catalogue import Cell
    cell = Cell("figtox_dff_1", 30, ("D", "CLK", "RESET_B"), ("Q",), {"Q": "IQ"}, REGISTER)
    group = sequential.register_group(cell, found, 30 * 0.48 * 5.88)
    path = tmp_path / "figtox_typ_3p3V_25C.lib"
    corner = Corner("typ_3p3V_25C", "tt", 3.3, 25)
    path.write_text(writer.liberty(corner, [], {}, 0.48, 5.88, (), sequential.templates(), [group]))
    return cell, path


def test_register_liberty_holds_the_flip_flop_and_its_checks(tmp_path):
    from figtox.characterise.liberty import read_liberty
    cell, path = register_liberty(tmp_path, made_up_register())
    group = read_liberty(path).first("cell", "figtox_dff_1")
    assert group.first("ff").attributes == {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    kinds = {timing.attributes["timing_type"] for pin in group.all("pin") for timing in pin.all("timing")}
    assert kinds == {"rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising", "removal_rising"}
    clock = group.first("pin", "CLK")
    assert clock.attributes["clock"] == "true" and float(clock.attributes["min_pulse_width_high"]) == pytest.approx(0.2)
    leakage = {item.attributes["when"] for item in group.all("leakage_power")}
    assert leakage == {"!D & !CLK & RESET_B & Q", "D & CLK & !RESET_B & !Q"}


def test_register_specify_is_written_from_the_middle_of_each_table(tmp_path):
    from figtox.library import verilog
    from figtox.characterise.liberty import read_liberty
    cell, path = register_liberty(tmp_path, made_up_register())
    model = ("`timescale 1ns/1ps\nmodule figtox_dff_1 (D, CLK, RESET_B, Q, VDD, VSS);\n  specify\n"
             "    (posedge CLK => (Q +: D)) = (0.1, 0.1);\n  endspecify\nendmodule\n")
    whole = read_liberty(path)
    text = verilog.rewrite(cell, model, whole.first("cell", cell.name), 1e-9)
    assert "$setuphold(posedge CLK, D, 0.018, 0.018);" in text
    assert "$recrem(posedge RESET_B, posedge CLK, 0.018, 0.018);" in text
    assert "$width(negedge CLK, 0.150);" in text and "$width(negedge RESET_B, 0.170);" in text


def test_searches_start_ahead_of_the_tables(tmp_path):
    from figtox.library.catalogue import Cell
    cell = Cell("figtox_dff_1", 30, ("D", "CLK", "RESET_B"), ("Q",), {"Q": "IQ"}, REGISTER)
    netlist = tmp_path / "figtox_dff_1.spice"
    netlist.write_text("".join(f"X{k} A B VSS VSS sg13_hv_nmos w=1u l=0.45u\n" for k in range(28)))
    corner = Corner("typ_3p3V_25C", "tt", 3.3, 25)
    jobs = sequential.plan([cell], [corner], tmp_path, tmp_path)
    order = [job.kind for job in batch.longest_first(jobs, sequential.expected)]
    assert order[:6] == list(sequential.CONSTRAINTS)
    assert order[6:9] == ["clear", "clock_rise", "clock_fall"]
    assert order.index("pulse") < order.index("clock_power") < order.index("leakage_register")


def test_missing_register_result_fails():
    from figtox.library.catalogue import Cell
    cell = Cell("figtox_dff_1", 30, ("D", "CLK", "RESET_B"), ("Q",), {"Q": "IQ"}, REGISTER)
    found = made_up_register()
    del found["hold_fall"]
    with pytest.raises(CharacterisationError, match="missing for hold_fall"):
        sequential.register_group(cell, found, 1.0)
