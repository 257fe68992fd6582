"""Merged-deck runner tests."""

import pytest

from measure import merged
from measure.errors import MeasureError

DECK = """* Elbal test deck
.include ../spice/elbal.spice
.include ../build/netlist/elbal_pad.spice
.param rs=75 lbond=1n
vdd vsup 0 {vdd}
xdut in outp outn iref byp vsup 0 elbal
.control
tran 1n 10n
.endc
.end
"""


def write_deck(tmp_path, text=DECK):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_cells_replaced_by_header_and_merged_cells(tmp_path):
    text = merged.deck_text(write_deck(tmp_path), "/h.spice", "/c.spice", environ={})
    assert '.include "/h.spice"\n.include "/c.spice"\n' in text
    assert "spice/elbal.spice" not in text and "elbal_pad.spice" not in text
    assert text.count(".include") == 2


def test_run_parameters_override_the_deck(tmp_path):
    environ = {"SIGNOFF_RS": "50", "SIGNOFF_LBOND": "3n", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}
    text = merged.deck_text(write_deck(tmp_path), "h", "c", environ=environ)
    tail = text[text.index(".endc"):]
    assert ".param lbond=3n\n.param rs=50\n.end" in tail
    # only names that the deck itself defines are set again
    assert ".param corner" not in text and ".param vdd" not in text


@pytest.mark.parametrize("damage", ["no include", "no end"])
def test_bad_deck_fails(tmp_path, damage):
    text = DECK.replace(".include ../spice/elbal.spice\n", "") if damage == "no include" else DECK.replace(".end\n", "")
    if damage == "no include":
        text = text.replace(".include ../build/netlist/elbal_pad.spice\n", "")
    with pytest.raises(MeasureError):
        merged.deck_text(write_deck(tmp_path, text), "h", "c", environ={})


def test_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert merged.main(["benches/stab.sp", "measure.stab"]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_unknown_post_fails(capsys):
    assert merged.main(["benches/stab.sp", "measure.nokit_post"]) == 1
    assert merged.main([]) == 1
