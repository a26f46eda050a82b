# Decks fed by the bias cell

import difflib
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import char_deck  # noqa: E402
import char_search  # noqa: E402
import cmp  # noqa: E402

FED = {"clocked_bias": "clocked", "latch_vbe_bias": "latch_vbe"}
HEADER = ".param vcc=3.3\n.param vdd=1.2\n.temp 25\n"


def main_intent():
    return cmp.intent(cmp.main_cell())


def changes(kind):
    """Lines that the fed deck drops from its ideal-source twin, and lines that it adds."""
    ideal, _ = char_deck.DECKS[FED[kind]]
    fed, _ = char_deck.DECKS[kind]
    lines = difflib.ndiff(ideal(main_intent()).splitlines(), fed(main_intent()).splitlines())
    dropped, added = [], []
    for line in lines:
        if line.startswith("- "):
            dropped.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    return dropped, added


@pytest.mark.parametrize("kind", sorted(FED))
def test_fed_deck_changes_only_the_bias(kind):
    print(f"{kind}.sp against {FED[kind]}.sp")
    dropped, added = changes(kind)
    print("dropped:", dropped)
    print("added:", added)
    bias = char_deck.bias_intent().cell
    assert dropped[0] + f", fed by {bias}" == added[0]
    assert [line.split()[0] for line in dropped[1:]] == ["Ibt_i100", "Ibk_i100"]
    assert added[1].startswith("xbias_i100 ") and added[1].endswith(f" {bias}")
    assert added[2:4] == ["Vibt_i100 IBT_bias_i100 IBT_i100 0", "Vibk_i100 IBK_bias_i100 IBK_i100 0"]

    # bias current reads at the end
    rest = [line for line in added[4:] if line]
    assert rest[0].startswith(f"* current that {bias}")
    assert [line.split()[2] for line in rest if line.startswith("meas ")] == ["bias_ibt", "bias_ibk"]
    assert [line for line in rest if line.startswith("print ")] == ["print ibt", "print ibk"]


def test_fed_clocked_deck_shares_one_supply():
    print("clocked_bias.sp: the bias and the comparator on Vcc_i100 alone")
    text = (ROOT / "bench" / "clocked_bias.sp").read_text()
    bias = char_deck.bias_intent()
    (line,) = [line for line in text.splitlines() if line.startswith("xbias_")]
    nets = dict(zip(bias.ports, line.split()[1:-1]))
    assert nets["VCC"] == "VCC_i100" and nets["VSS"] == "VSS"
    assert re.search(r"(?m)^Vcc_i100 VCC_i100 0 \{vcc\}$", text)
    assert not re.search(r"(?m)^Vcc ", text)
    assert "meas tran supply avg i(Vcc_i100)" in text


def test_fed_latch_deck_keeps_its_sequence():
    print("latch_vbe_bias.sp: the same clock, input, step and read as latch_vbe.sp")
    ideal = (ROOT / "bench" / "latch_vbe.sp").read_text()
    fed = (ROOT / "bench" / "latch_vbe_bias.sp").read_text()
    for line in ideal.splitlines():
        if line.startswith(("Vck", "Vin", "tran ", "meas ", ".ic ", "xdut_")):
            assert line in fed.splitlines(), line
    assert fed.count("at=3450p") == 3


@pytest.mark.parametrize("change,message", [
    ({"currents": {"IBT": 100e-6, "IBK": 20e-6}}, "delivers 20 uA on IBK"),
    ({"currents": {"IBT": 90e-6, "IBK": 10e-6}}, "delivers 90 uA on IBT"),
    ({"ports": ["IBT", "VCC", "VSS"], "currents": {"IBT": 100e-6}}, "no IBK output"),
    ({"ports": ["IBT", "IBK", "EN", "VCC", "VSS"]}, "EN"),
])
def test_fed_refuses_unfit_bias(change, message):
    print(f"feeding zi_cmp_ms from a bias with {change}")
    bias = char_deck.bias_intent()._replace(**change)
    with pytest.raises(char_deck.DeckError, match=message):
        char_deck.latch_vbe_deck(main_intent(), bias)


def test_fed_refuses_partial_keep_alive():
    print("feeding the I1 = 50 uA instance, whose IBK is half the bias output")
    found = main_intent()
    label, ibk = char_deck.sweep(found.cell)[1]
    with pytest.raises(char_deck.DeckError, match="IBK"):
        char_deck.supplies(found, [(label, ibk)], bias=char_deck.bias_intent())


def test_fed_rate_deck(tmp_path):
    print("rate decks of the --bias bench at I1 = 100 uA and 50 uA")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* not run\n")
    bench = char_search.Bench(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "runs", bias=True)
    deck = bench.rate_deck("100", 34e-12)
    print(deck)
    assert "fed by zi_cmp_bias" in deck.splitlines()[0]
    assert re.search(r"(?m)^xbias_v100 IBT_bias_v100 IBK_bias_v100 VCC VSS zi_cmp_bias$", deck)
    assert not re.search(r"(?m)^Ib[tk]_", deck)
    with pytest.raises(char_deck.DeckError):
        bench.rate_deck("50", 34e-12)
