"""The generated bench files agree with the string cells and keep their helpers out of AC and noise."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import generate  # noqa: E402


@pytest.mark.parametrize("name", ["dc_helpers.spice", "loop_helpers.spice", "model_blocks.sp"])
def test_every_helper_is_silent_and_out_of_ac(name):
    lines = [line for line in (ROOT / "benches" / name).read_text().split("\n") if line.startswith("RH")]
    assert len(lines) == sum(generate.pairs(stage) for stage in generate.STAGES) + len(generate.replica_nodes())
    for line in lines:
        assert "ac=1e30" in line.split() and "noisy=0" in line.split(), line


def test_pairs_follow_the_string_cells():
    for stage in generate.STAGES:
        text = (ROOT / "cells" / f"aeg_string_{stage}.spice").read_text()
        assert generate.pairs(stage) == len(re.findall(r"(?m)^XP\d+ ", text))
        nodes = generate.pair_nodes(stage)
        assert nodes[0][0].endswith(".inn") and nodes[-1][1] == generate.PIXEL[stage][1]
        assert all(first[1] == second[0] for first, second in zip(nodes, nodes[1:]))
    replica = generate.replica_nodes()
    assert len(replica) == generate.pairs("lna") and replica[0][0].endswith(".replica") and replica[-1][1] == "vref"
    assert all(first[1] == second[0] for first, second in zip(replica, replica[1:]))


def test_noise_deck_injects_across_every_pair_and_switch():
    deck = (ROOT / "benches" / "chain_noise.sp").read_text()
    injected = re.findall(r"(?m)^FJ(\w+) ", deck)
    # every string pair, the replica's pairs, and the settle switches on inn and inp
    assert len(injected) == sum(generate.pairs(stage) for stage in generate.STAGES) + len(generate.replica_nodes()) + len(generate.STAGES) + 1


def test_generated_files_are_current():
    for name, text in (("dc_helpers.spice", generate.helpers(generate.PIXEL)), ("loop_helpers.spice", generate.helpers(generate.LOOP)),
                       ("chain_noise.sp", generate.noise_deck()), ("lna_loop.sp", generate.loop_deck("lna")),
                       ("vga_loop.sp", generate.loop_deck("vga")), ("core_loop.sp", generate.core_loop_deck()),
                       ("vga_core_loop.sp", generate.vga_core_loop_deck()),
                       ("model_blocks.sp", generate.model_blocks_deck()), ("model_chain.sp", generate.model_chain_deck()),
                       ("model_noise.sp", generate.model_pixel_deck(noise_only=True)),
                       ("model_pixel.sp", generate.model_pixel_deck(noise_only=False)),
                       ("replay.sp", generate.replay_deck())):
        assert (ROOT / "benches" / name).read_text() == text, name


def test_a_string_without_pairs_is_refused(tmp_path, monkeypatch):
    (tmp_path / "aeg_string_lna.spice").write_text(".subckt aeg_string_lna a b vss\n.ends\n")
    monkeypatch.setattr(generate, "CELLS", tmp_path)
    with pytest.raises(ValueError):
        generate.pairs("lna")


def test_pad_path_of_the_split_bench_copies_the_cells_load():
    """psrr_split drives a copy of aeg_lna's pad-to-substrate load; the two must stay equal."""
    cell = re.search(r"(?m)^CWPAD pad vss (\S+)", (ROOT / "cells" / "aeg_lna.spice").read_text())
    bench = re.search(r"(?m)^CPADSUB pad padsub (\S+)", (ROOT / "benches" / "psrr_split.sp").read_text())
    assert cell and bench and cell[1] == bench[1]


def test_model_decks_inject_the_noise_of_chain_noise():
    """The model bench's LNA block and chain carry the same junction noise sources as chain_noise.sp."""
    chain = set(re.findall(r"(?m)^FJ(\w+) ", (ROOT / "benches" / "chain_noise.sp").read_text()))
    assert set(re.findall(r"(?m)^FJ(\w+) ", (ROOT / "benches" / "model_chain.sp").read_text())) == chain
    block = set(re.findall(r"(?m)^FJ(\w+) ", (ROOT / "benches" / "model_blocks.sp").read_text()))
    assert block == {name for name in chain if not name.startswith("vga")}


def test_model_deck_is_the_fixture_with_the_model():
    deck = (ROOT / "benches" / "model_pixel.sp").read_text()
    fixture = (ROOT / "benches" / "fixture.spice").read_text().split("\n")[1:]
    assert ".include ../cells/aeg_pixel.spice" not in deck and ".include aegnode_pixel.spice" in deck
    assert all(line in deck.split("\n") for line in fixture if line and not line.startswith(".include"))
    with pytest.raises(ValueError):
        generate.fixture([".include ../cells/no_such_pixel.spice"])
