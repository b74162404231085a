"""PRBS7 reference."""

import pytest

from colser.benches.lfsr import errors, period, prbs7


def galois(tapped_input, cycles, register=(0, 0, 0, 0, 0, 0, 1)):
    """Register bits 1 to 7 from the serial input, output at bit 7, XOR at the input of one bit."""
    bits, out = list(register), []
    for _ in range(cycles):
        out.append(bits[6])
        shifted = [bits[6]] + bits[:6]
        shifted[tapped_input - 1] ^= bits[6]
        bits = shifted
    return out


def test_recurrence_has_the_full_period():
    bits = prbs7([0, 0, 0, 0, 0, 0, 1], 400)
    assert period(bits) == 127
    assert errors(bits) == 0


def test_register_tapped_at_bit_2_gives_the_recurrence():
    register = galois(2, 300)
    assert prbs7(register[:7], 300) == register
    assert errors(register) == 0


def test_next_bit_shortens_the_period():
    assert period(galois(3, 400)) == 93


def test_mirror_tap_keeps_the_period_but_not_the_sequence():
    mirror = galois(7, 400)
    assert period(mirror) == 127
    assert errors(mirror) > 0


def test_all_zeros_stay_zero_and_bad_starts_fail():
    assert prbs7([0] * 7, 20) == [0] * 20
    with pytest.raises(ValueError):
        prbs7([0, 1, 2, 0, 0, 0, 0], 10)
    with pytest.raises(ValueError):
        prbs7([0, 1], 10)
