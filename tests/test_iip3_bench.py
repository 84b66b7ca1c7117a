import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import iip3  # noqa: E402
from benches.bench import BenchError  # noqa: E402

CORNER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
"""
SAMPLE = """* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.temp 27
.param vdd=1.2
"""


@pytest.mark.parametrize("text, expected", [(CORNER, False), (SAMPLE, True)])
def test_mismatch_sample_is_read_from_the_header(tmp_path, monkeypatch, text, expected):
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert iip3.mismatch_sample() is expected


def test_mismatch_sample_without_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        iip3.mismatch_sample()


def test_mode_reaches_the_deck(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(CORNER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert ".param code=5 low=1 " in iip3.deck("title", 5, "op", low_gain=True)
    assert ".param code=5 low=0 " in iip3.deck("title", 5, "op")
