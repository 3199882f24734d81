import math

import numpy as np
import pytest

from clenza import noise


def test_common_gate_long_channel_bound():
    gamma, alpha = 2 / 3, 1.0
    factor = noise.common_gate_matched(gamma / alpha)
    assert noise.factor_to_db(factor) == pytest.approx(2.22, abs=0.01)


def test_resistor_match_stays_above_3_db():
    for gamma_over_alpha in (0.5, 1.0, 2.0):
        figures = [noise.factor_to_db(noise.resistor_match(gm, 50.0, gamma_over_alpha))
                   for gm in np.logspace(-5, 0, 51)]
        assert min(figures) > 10 * math.log10(2)
        assert figures == sorted(figures, reverse=True)

    # at large gm only the shunt resistor's 3 dB is left
    large = noise.factor_to_db(noise.resistor_match(1e4, 50.0, 2.0))
    assert large == pytest.approx(3.0103, abs=1e-3)


def test_resistor_match_worked_number():
    # gm Rs = 1, so F = 2 + 4 (2/3) = 4.67, 6.69 dB
    factor = noise.resistor_match(2e-3, 500.0, 2 / 3)
    assert factor == pytest.approx(14 / 3, rel=1e-9)
    assert noise.factor_to_db(factor) == pytest.approx(6.69, abs=0.005)


def test_friis_hand_numbers():
    assert noise.friis([2.0, 5.0, 11.0], [10.0, 20.0]) == pytest.approx(2.45)
    assert noise.friis([2.0, 5.0, 11.0], [10.0, 20.0, 3.0]) == pytest.approx(2.45)

    # F 2, G 10 and F 5, G 20 in both orders
    assert noise.friis([2.0, 5.0], [10.0, 20.0]) == pytest.approx(2.4)
    assert noise.friis([5.0, 2.0], [20.0, 10.0]) == pytest.approx(5.05)

    assert noise.friis([3.0], []) == 3.0
    assert noise.friis([3.0], [7.0]) == 3.0


def test_noise_floor_and_sfdr_hand_numbers():
    floor = noise.noise_floor_dbm(200e3, 5.0)
    assert floor == pytest.approx(-174 + 53.01 + 5, abs=0.01)
    assert noise.sfdr_db(-5.0, floor, 10.0) == pytest.approx(2 * 110.99 / 3 - 10, abs=0.01)

    # IIP3 and R swapped
    assert noise.sfdr_db(floor, -5.0, 10.0) == pytest.approx(-2 * 110.99 / 3 - 10, abs=0.01)


def test_kt0_constant():
    exact = 10 * math.log10(noise.BOLTZMANN * noise.T0 / 1e-3)
    assert noise.KT0_DBM_PER_HZ == pytest.approx(exact, abs=0.05)


def test_factor_from_snr():
    assert noise.factor_from_snr(100.0, 50.0) == pytest.approx(2.0)
    assert noise.factor_from_snr(100.0, 100.0) == 1.0
    with pytest.raises(ValueError, match="snr_out"):
        noise.factor_from_snr(50.0, 100.0)
    with pytest.raises(ValueError, match="snr_out"):
        noise.factor_from_snr(100.0, 100.001)


def test_db_round_trip_and_limits():
    assert noise.db_to_factor(noise.factor_to_db(1.7)) == pytest.approx(1.7)
    assert noise.db_to_factor(0.0) == 1.0
    with pytest.raises(ValueError, match="figure_db"):
        noise.db_to_factor(-0.001)
    with pytest.raises(ValueError, match="factor"):
        noise.factor_to_db(0.999)


def test_device_share_scales_with_temperature():
    assert noise.device_share_at(145.0, 0.4) == pytest.approx(0.2)
    assert noise.device_share_at(noise.T0, 0.4) == pytest.approx(0.4)


def test_device_share_of_zero_is_zero():
    # a noiseless device is allowed and stays noiseless at any temperature
    assert noise.device_share_at(398.15, 0.0) == 0.0
    with pytest.raises(ValueError, match="share_at_t0: must not be negative"):
        noise.device_share_at(398.15, -1e-12)


CALLS = {
    "gains": lambda value: noise.friis([2.0, 3.0], [value]),
    "gm": lambda value: noise.resistor_match(value, 50.0, 1.0),
    "source_resistance": lambda value: noise.resistor_match(0.02, value, 1.0),
    "bandwidth": lambda value: noise.noise_floor_dbm(value, 3.0),
    "temperature": lambda value: noise.device_share_at(value, 0.5),
    "snr_out": lambda value: noise.factor_from_snr(100.0, value),
}


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
@pytest.mark.parametrize("name", CALLS)
def test_bad_value_raises(name, value):
    with pytest.raises(ValueError, match=name):
        CALLS[name](value)


@pytest.mark.parametrize("call, name", [
    (lambda: noise.sfdr_db(math.nan, -110.0, 10.0), "iip3_dbm"),
    (lambda: noise.sfdr_db(-5.0, -math.inf, 10.0), "floor_dbm"),
    (lambda: noise.noise_floor_dbm(1e3, math.nan), "nf_db"),
    (lambda: noise.common_gate_matched(math.inf), "gamma_over_alpha"),
])
def test_bad_db_input_raises(call, name):
    with pytest.raises(ValueError, match=name):
        call()


@pytest.mark.parametrize("call, name", [
    (lambda: noise.resistor_match(True, 50.0, 1.0), "gm"),
    (lambda: noise.friis([2.0, 3.0], [np.bool_(True)]), "gains"),
    (lambda: noise.friis([2.0, "3"], [10.0]), "factors"),
])
def test_not_a_number_raises(call, name):
    with pytest.raises(ValueError, match=name):
        call()


@pytest.mark.parametrize("factors, gains", [
    ([], []),
    ([2.0, 3.0, 4.0], [10.0]),
    ([2.0, 3.0], [10.0, 20.0, 30.0]),
    ([0.999], []),
])
def test_friis_bad_lists_raise(factors, gains):
    with pytest.raises(ValueError, match="factors|gains"):
        noise.friis(factors, gains)


@pytest.mark.parametrize("factors, gains, name", [
    ("23", [10.0], "factors"),
    (b"23", [10.0], "factors"),
    ([2.0, 3.0], "1", "gains"),
    (2.0, [], "factors"),
])
def test_friis_list_that_is_not_a_list_raises(factors, gains, name):
    # a bare string is iterable, but its characters are not the factors
    with pytest.raises(ValueError, match=f"{name}: not a list of numbers"):
        noise.friis(factors, gains)
