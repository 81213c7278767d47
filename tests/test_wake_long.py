# ------------------------------------------------------------------
# test_wake_long.py: the long wake's deck from a wake run
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wake_long  # noqa: E402

RUN = """* run at tt
Xseq CLK PD_INT DATA ook_seq
Bresetb RESETB_MAX 0 V = v(xseq.xcells.reset_n)
.control
tran 10p 51n 0 20p
meas tran short_figure max v(x)
.endc
.param vdd=0.8
.end
"""


def test_only_the_control_block_is_replaced():
    deck = wake_long.long_deck(RUN)
    assert deck.startswith("* run at tt\nXseq CLK PD_INT DATA ook_seq\nBresetb ")
    assert deck.endswith("\n.param vdd=0.8\n.end\n")
    assert "short_figure" not in deck and "51n" not in deck
    assert deck.count(".control") == 1 and deck.count(".endc") == 1


def test_the_long_run_reaches_past_the_first_steps():
    deck = wake_long.long_deck(RUN)
    assert "tran 10p 240n" in deck
    assert "t_key_s" in deck and "t_seg1_s" in deck


def test_a_deck_without_control_fails():
    with pytest.raises(wake_long.DeckError):
        wake_long.long_deck(RUN.replace(".control", "").replace(".endc", ""))


def test_a_deck_without_the_probe_fails():
    with pytest.raises(wake_long.DeckError):
        wake_long.long_deck(RUN.replace("Bresetb", "Bother"))


def test_a_missing_run_fails(tmp_path):
    assert wake_long.main([str(tmp_path)]) == 1


def test_every_measure_is_expected():
    assert "t_key_s" in wake_long.EXPECTED and "resetb_share_max" in wake_long.EXPECTED
    assert len(wake_long.EXPECTED) == len(set(wake_long.EXPECTED))
