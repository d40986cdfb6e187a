import pathlib

import pytest

from scripts import rxbench

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_code_file_sets_band_and_trim_bits():
    training = {"band": 5, "trims": [0b100011] + [0] * 15}
    lines = rxbench.code_sources(training, [64, 64], 0.7)
    assert "vband0 band0 0 0.7" in lines and "vband1 band1 0 0.0" in lines
    assert "vband2 band2 0 0.7" in lines
    assert "vtrim0_0 trim0_0 0 0.7" in lines and "vtrim0_2 trim0_2 0 0.0" in lines
    assert "vtrim0_5 trim0_5 0 0.7" in lines and "vtrim1_5 trim1_5 0 0.0" in lines


def test_fine_sources_step_between_words():
    lines = rxbench.fine_sources([64, 65], 0.7)
    bit0 = next(line for line in lines if line.startswith("vfine0 "))
    assert "2000.000p 0.0000 2020.000p 0.7000" in bit0
    bit6 = next(line for line in lines if line.startswith("vfine6 "))
    assert bit6.endswith("pwl(0.000p 0.7000)")


def test_mismatch_file_keeps_the_pair_order():
    pairs = [[3.0, -1.5]] + [[0.0, 0.0]] * 15
    lines = rxbench.mismatch_params(pairs)
    assert lines[0] == ".param mismatch_p0=0.003000 mismatch_n0=-0.001500"


def test_the_committed_deck_matches_the_compared_bits():
    deck = (ROOT / "benches" / "lane.sp").read_text()
    stop = rxbench.TX_START_PS + len(rxbench.sent_bits()) * rxbench.UI_PS + rxbench.FLUSH_PS
    rxbench.check_deck_times(deck, stop, rxbench.prbs_window_ps())


@pytest.mark.parametrize("old, new", [(".tran 5p 26900p", ".tran 5p 20000p"),
                                      ("from=7400p", "from=7500p"),
                                      ("meas tran charge_a", "meas tran charge_b")])
def test_a_deck_that_disagrees_is_refused(old, new):
    deck = (ROOT / "benches" / "lane.sp").read_text().replace(old, new)
    stop = rxbench.TX_START_PS + len(rxbench.sent_bits()) * rxbench.UI_PS + rxbench.FLUSH_PS
    with pytest.raises(ValueError):
        rxbench.check_deck_times(deck, stop, rxbench.prbs_window_ps())
