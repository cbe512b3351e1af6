import random
from pathlib import Path

from figtox.decoder import deck as decoder_deck, model as decoder_model

ROOT = Path(__file__).resolve().parent.parent


def test_committed_deck_and_schedule_are_the_generators():
    schedule = decoder_deck.search()
    assert schedule == decoder_model.SCHEDULE, "figtox/decoder/model.py differs; run python -m figtox.decoder.deck"
    assert (ROOT / "benches/decoder.sp").read_text() == decoder_deck.deck(schedule), \
        "benches/decoder.sp differs; run python -m figtox.decoder.deck"
    text = (ROOT / "figtox/decoder/model.py").read_text()
    assert decoder_deck.model(schedule, text) == text


def test_check_fails_on_a_stale_deck(tmp_path):
    deck, model = tmp_path / "decoder.sp", tmp_path / "decoder.py"
    model.write_text((ROOT / "figtox/decoder/model.py").read_text())
    arguments = ["--deck", str(deck), "--model", str(model)]
    assert decoder_deck.main(arguments) == 0
    assert decoder_deck.main(arguments + ["--check"]) == 0
    deck.write_text(deck.read_text().replace("325n", "485n"))
    assert decoder_deck.main(arguments + ["--check"]) == 1


def test_walks_visit_every_word_once_and_return_to_0():
    for schedule in (decoder_deck.tour(random.Random(seed)) for seed in range(4)):
        words = decoder_model.phases(schedule)
        assert sorted(words[:64]) == sorted(words[1:]) == list(range(64)) and words[64] == 0


def test_search_keeps_the_walk_whose_weakest_fault_shows_most():
    rng = random.Random(decoder_deck.SEED)
    scores = [decoder_deck.weakest(decoder_deck.tour(rng))[0] for _ in range(8)]
    assert decoder_deck.weakest(decoder_deck.search(tries=8))[0] == max(scores)
    assert decoder_deck.search(tries=8) == decoder_deck.search(tries=8)
