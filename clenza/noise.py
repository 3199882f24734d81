"""Noise factor, cascade and dynamic-range forms of the lecture notes, in SI units."""
import math
import numbers

T0 = 290.0
BOLTZMANN = 1.380649e-23
KT0_DBM_PER_HZ = -174.0


# input checks

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: not a number ({value!r})")
    if not math.isfinite(value):
        raise ValueError(f"{name}: must be finite ({value!r})")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name}: must be positive ({value!r})")
    return value


def _factor(name, value):
    value = _finite(name, value)
    if value < 1:
        raise ValueError(f"{name}: a noise factor below 1 ({value!r})")
    return value


def _figure(name, value):
    value = _finite(name, value)
    if value < 0:
        raise ValueError(f"{name}: a noise figure below 0 dB ({value!r})")
    return value


def _sequence(name, values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ValueError(f"{name}: not a list of numbers ({values!r})")
    return list(values)


# conversions

def factor_to_db(factor):
    return 10 * math.log10(_factor("factor", factor))


def db_to_factor(figure_db):
    return 10 ** (_figure("figure_db", figure_db) / 10)


def device_share_at(temperature, share_at_t0):
    """Noise-factor share (F - 1 part) of a device at temperature, from its share at T0.

    F is referred to a source at T0, so a device whose noise power scales with its own kT adds
    temperature / T0 times what it adds at 290 K.
    """
    temperature = _positive("temperature", temperature)
    share_at_t0 = _finite("share_at_t0", share_at_t0)
    if share_at_t0 < 0:
        raise ValueError(f"share_at_t0: must not be negative ({share_at_t0!r})")
    return temperature / T0 * share_at_t0


# Lecture notes, Noise figure, another definition

def factor_from_snr(snr_in, snr_out):
    """F = SNRin / SNRout, both linear power ratios."""
    factor = _positive("snr_in", snr_in) / _positive("snr_out", snr_out)
    if factor < 1:
        raise ValueError(f"snr_out: above snr_in gives a noise factor below 1 ({factor!r})")
    return factor


def friis(factors, gains):
    """Noise factor of a cascade, F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...

    gains are the stages' available power gains, linear. The last stage's gain does not enter, so
    it may be given or left out.
    """
    factors = _sequence("factors", factors)
    gains = _sequence("gains", gains)
    if not factors:
        raise ValueError("factors: empty")
    if len(gains) not in (len(factors), len(factors) - 1):
        raise ValueError(f"gains: {len(gains)} given for {len(factors)} stages")
    factors = [_factor(f"factors[{index}]", value) for index, value in enumerate(factors)]
    gains = [_positive(f"gains[{index}]", value) for index, value in enumerate(gains)]

    total, gain = factors[0], 1.0
    for factor, stage_gain in zip(factors[1:], gains):
        gain *= stage_gain
        total += (factor - 1) / gain
    return total


def noise_floor_dbm(bandwidth, nf_db):
    """R = -174 dBm/Hz + 10 log10(B) + NF, in dBm."""
    bandwidth = _positive("bandwidth", bandwidth)
    return KT0_DBM_PER_HZ + 10 * math.log10(bandwidth) + _figure("nf_db", nf_db)


def sfdr_db(iip3_dbm, floor_dbm, snr_min_db):
    """SFDR = 2 (PIIP3 - R) / 3 - SNRmin, in dB."""
    iip3_dbm = _finite("iip3_dbm", iip3_dbm)
    floor_dbm = _finite("floor_dbm", floor_dbm)
    return 2 * (iip3_dbm - floor_dbm) / 3 - _finite("snr_min_db", snr_min_db)


# Lecture notes, Low-noise amplifiers, input matching

def resistor_match(gm, source_resistance, gamma_over_alpha):
    """Section 1 (resistor match), shunt resistor equal to Rs: F = 2 + 4 / (gm Rs) * gamma/alpha.

    Thermal channel noise only, no 1/f or induced gate noise. F stays above 2 (3 dB) for any gm.
    """
    gm = _positive("gm", gm)
    source_resistance = _positive("source_resistance", source_resistance)
    return 2 + 4 / (gm * source_resistance) * _positive("gamma_over_alpha", gamma_over_alpha)


def common_gate_matched(gamma_over_alpha):
    """Section 2 (common-gate stage), matched with gm = 1/Rs: F = 1 + gamma/alpha.

    Thermal channel noise only. The long-channel gamma = 2/3, alpha = 1 gives the 2.2 dB bound.
    """
    return 1 + _positive("gamma_over_alpha", gamma_over_alpha)
