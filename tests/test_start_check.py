# Tests of the settled-start comparison's own arithmetic

from pathlib import Path

import pytest

from oratank import start_check
from oratank.pn_bench import BenchError

WHOLE = Path(__file__).resolve().parent.parent / "benches" / "whole.spice"

RUN_LOG = """fclk_ghz = 2.3805e+00
total_mw = 6.8570e+00
swing_mv = 8.1900e+02
"""
POST_LOG = """clk_p: 50.17 % over 14 cycles from 50.00 ns, settled start
duty_p_pct = 50.1737
duty_n_pct = 50.6412
duty_pct = 50.6412
"""


@pytest.mark.parametrize("label", ["same window", "nominal window"])
def test_the_bench_takes_every_edit_once(label):
    edits = start_check.RAMPS[label]
    ramped = start_check.ramped_deck(WHOLE.read_text(), edits)
    for old, new in edits:
        assert old not in ramped
        assert new in ramped


@pytest.mark.parametrize("count", [0, 2])
def test_a_deck_without_exactly_one_line_to_edit_fails(count):
    with pytest.raises(BenchError, match="not one"):
        start_check.ramped_deck("run\n" + "if abs(drawn) > 0\nend\n" * count, start_check.NOMINAL_WINDOW)


def test_figures_come_from_both_logs():
    found = start_check.figures(RUN_LOG, POST_LOG)
    assert found == {"fclk_ghz": 2.3805, "duty_p_pct": 50.1737, "duty_n_pct": 50.6412, "total_mw": 6.857,
                     "swing_mv": 819.0}


def test_a_missing_or_repeated_figure_fails():
    with pytest.raises(BenchError, match="swing_mv printed 0 times"):
        start_check.figures(RUN_LOG.replace("swing_mv", "swing"), POST_LOG)
    with pytest.raises(BenchError, match="total_mw printed 2 times"):
        start_check.figures(RUN_LOG + "TOTAL_MW = 7\n", POST_LOG)


def test_tolerances_relative_and_absolute():
    assert start_check.within(2.3810, 2.3800, ("relative", 1e-3))[0]
    assert not start_check.within(2.3830, 2.3800, ("relative", 1e-3))[0]
    assert start_check.within(50.20, 50.16, ("absolute", 0.05))[0]
    assert not start_check.within(50.10, 50.16, ("absolute", 0.05))[0]


def test_supply_is_the_decks_last_vdd():
    assert start_check.deck_supply(".param vdd=1.14\n.param code=4\n.param vdd=1.2\n") == 1.2
    with pytest.raises(BenchError):
        start_check.deck_supply(".param code=4\n")
