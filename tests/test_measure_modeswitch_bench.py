"""Mode switch command tests."""

import pytest

from measure import modeswitch_bench
from measure.errors import MeasureError


def test_deck_takes_header_and_cells(tmp_path):
    text = modeswitch_bench.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert modeswitch_bench.INCLUDE not in text
    assert f'.include "{tmp_path / "header.spice"}"\n.include "{tmp_path / "cells.spice"}"' in text
    assert "tran" in text and "alterparam bypass = 1" in text


@pytest.mark.parametrize("count", [0, 2])
def test_deck_needs_one_top_level_include(tmp_path, count):
    deck = tmp_path / "modeswitch.sp"
    deck.write_text("* deck\n" + (modeswitch_bench.INCLUDE + "\n") * count + ".end\n")
    with pytest.raises(MeasureError, match="exactly one"):
        modeswitch_bench.deck_text("h", "c", deck)


def test_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert modeswitch_bench.main([]) == 1
    assert "FAILED" in capsys.readouterr().err
