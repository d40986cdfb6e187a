import numpy as np
import pytest

from scripts import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.flatnonzero(np.diff(np.r_[2, bits[:127], 2])))
    assert runs.max() == 7


def test_clean_stream_found_at_its_lag():
    sent = np.r_[np.tile([1, 0], 32), prbs.prbs7(254)]
    received = np.r_[np.zeros(37, dtype=np.int8), sent]
    result = prbs.compare(received, sent, 64, 127, 120)
    assert result == {"errors": 0, "bits": 127, "lag": 37 + 64}


def test_errors_are_counted():
    sent = prbs.prbs7(200)
    received = sent.copy()
    received[[20, 50, 51]] ^= 1
    assert prbs.compare(received, sent, 10, 127, 20)["errors"] == 3


def test_inverted_stream_is_not_a_pass():
    sent = prbs.prbs7(200)
    assert prbs.compare(1 - sent, sent, 10, 127, 60)["errors"] > 30


def test_bit_slip_is_not_hidden():
    sent = prbs.prbs7(300)
    received = np.r_[sent[:100], sent[101:]]
    result = prbs.compare(received, sent, 50, 127, 60)
    assert 20 < result["errors"] < 127


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        prbs.compare([0, 1, 2] * 50, prbs.prbs7(150), 0, 127, 10)
    with pytest.raises(ValueError):
        prbs.compare(prbs.prbs7(100), prbs.prbs7(150), 0, 127, 10)
    with pytest.raises(ValueError):
        prbs.prbs7(10, state=0)
