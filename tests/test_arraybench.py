import re
from pathlib import Path

from figtox.array import deck as array_deck
from figtox.array.weights import WEIGHTS

ROOT = Path(__file__).resolve().parent.parent


def test_committed_benches_are_the_generators():
    for name, make in array_deck.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == make(), f"benches/{name} differs; run python -m figtox.array.deck"


def test_check_fails_on_a_stale_bench(tmp_path):
    array_deck.main(["--out", str(tmp_path)])
    assert array_deck.main(["--out", str(tmp_path), "--check"]) == 0
    path = tmp_path / "array_sum.sp"
    path.write_text(path.read_text().replace("10u", "20u"))
    assert array_deck.main(["--out", str(tmp_path), "--check"]) == 1


def test_tails_are_every_unit_once():
    deck = array_deck.array_sum()
    tails = re.findall(r"v\(xdut\.tail_(\d+)_(\d+)\)", deck)
    assert len(tails) == sum(WEIGHTS) == len(set(tails)) == 126
    assert sorted((int(cell), int(unit)) for cell, unit in tails) == [(cell, unit) for cell, count in enumerate(WEIGHTS) for unit in range(count)]


def enabled_at_each_op(deck):
    on, found = set(), []
    for line in deck.splitlines():
        if match := re.fullmatch(r"alter ven(\d+) dc = (\S+)", line):
            (on.add if match[2] == "$&const.supply" else on.discard)(int(match[1]))
        elif line == "op":
            found.append(sorted(on))
    return found


def test_sum_bench_enables_cells_0_to_k():
    assert enabled_at_each_op(array_deck.array_sum()) == [list(range(cell + 1)) for cell in range(15)]


def enabled_at_each_code(deck):
    """The cells whose enable source is at VDD at each point of the dc sweep of the code."""
    sweep = re.search(r"^dc vcode (\S+) (\S+) (\S+)$", deck, re.M)
    start, stop, step = (float(value) for value in sweep.groups())
    sources = re.findall(r"^ben(\d+) en\1 0 v = \((.*)\) \? \{vdd\} : 0$", deck, re.M)
    assert len(sources) == 15
    found = []
    for index in range(round((stop - start) / step) + 1):
        code = start + index * step
        found.append(sorted(int(cell) for cell, condition in sources
                            if eval(condition.replace("v(code)", repr(code)).replace("||", " or "))))
    return found


def test_mc_bench_enables_each_cell_alone_then_all():
    assert enabled_at_each_op(array_deck.array_mc()) == []
    assert enabled_at_each_code(array_deck.array_mc()) == [[cell] for cell in range(15)] + [list(range(15))]
