import pytest

from scripts.sigma_delta import sigma_delta


@pytest.mark.parametrize("code_x16", [64 * 16, 64 * 16 + 1, 37 * 16 + 7, 100 * 16 + 8, 12 * 16 + 15])
def test_mean_within_a_sixteenth(code_x16):
    codes = sigma_delta(code_x16, 256)
    assert len(codes) == 256
    assert abs(sum(codes) / 256 - code_x16 / 16) <= 1 / 16


def test_only_floor_and_next_code():
    codes = sigma_delta(45 * 16 + 11, 256)
    assert set(codes) == {45, 46}
    assert sigma_delta(45 * 16, 64) == [45] * 64


def test_known_sequence():
    # a quarter code adds one to every fourth word
    assert sigma_delta(20 * 16 + 4, 8) == [20, 20, 20, 21, 20, 20, 20, 21]


def test_factor_of_two_caught():
    # the code carries 4 fraction bits, so code 33.5 must not read as 67
    codes = sigma_delta(33 * 16 + 8, 256)
    assert abs(sum(codes) / 256 - 33.5) <= 1 / 16
    assert abs(sum(codes) / 256 - 67) > 1


def test_top_code_saturates():
    assert set(sigma_delta(127 * 16 + 15, 32)) == {127}


@pytest.mark.parametrize("code, words", [(-1, 8), (2048, 8), (64.5, 8), ("1024", 8), (None, 8), (1024, -1), (1024, 2.0), (True, 8)])
def test_garbled_input_raises(code, words):
    with pytest.raises((TypeError, ValueError)):
        sigma_delta(code, words)
