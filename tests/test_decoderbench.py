import random
from pathlib import Path

from figtox import decoder, decoderbench

ROOT = Path(__file__).resolve().parent.parent


def test_committed_deck_and_schedule_are_the_generators():
    schedule = decoderbench.search()
    assert schedule == decoder.SCHEDULE, "figtox/decoder.py differs; run python -m figtox.decoderbench"
    assert (ROOT / "benches/decoder.sp").read_text() == decoderbench.deck(schedule), \
        "benches/decoder.sp differs; run python -m figtox.decoderbench"
    text = (ROOT / "figtox/decoder.py").read_text()
    assert decoderbench.model(schedule, text) == text


def test_check_fails_on_a_stale_deck(tmp_path):
    deck, model = tmp_path / "decoder.sp", tmp_path / "decoder.py"
    model.write_text((ROOT / "figtox/decoder.py").read_text())
    arguments = ["--deck", str(deck), "--model", str(model)]
    assert decoderbench.main(arguments) == 0
    assert decoderbench.main(arguments + ["--check"]) == 0
    deck.write_text(deck.read_text().replace("325n", "485n"))
    assert decoderbench.main(arguments + ["--check"]) == 1


def test_walks_visit_every_word_once_and_return_to_0():
    for schedule in (decoderbench.tour(random.Random(seed)) for seed in range(4)):
        words = decoder.phases(schedule)
        assert sorted(words[:64]) == sorted(words[1:]) == list(range(64)) and words[64] == 0


def test_search_keeps_the_walk_whose_weakest_fault_shows_most():
    rng = random.Random(decoderbench.SEED)
    scores = [decoderbench.weakest(decoderbench.tour(rng))[0] for _ in range(8)]
    assert decoderbench.weakest(decoderbench.search(tries=8))[0] == max(scores)
    assert decoderbench.search(tries=8) == decoderbench.search(tries=8)
