"""Equivalent L, C and Q of a one-port from its Y11, taken from a scikit-rf network or from plain arrays.

A capacitive one-port has Im(1/Y11) < 0, so its Q is taken as -Im(1/Y11)/Re(1/Y11) and is positive.
"""

import numpy as np
import skrf


class DataError(ValueError):
    pass


def _vector(values, kinds, name):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise DataError(f"{name} is not an array: {error}") from None
    if array.dtype.kind not in kinds:
        raise DataError(f"{name} is not numeric: {type(values).__name__}")
    if array.ndim != 1 or array.size == 0:
        raise DataError(f"{name} is not a non-empty 1-D array: shape {array.shape}")
    return array


def _frequencies(freq):
    freq = _vector(freq, "iuf", "freq").astype(float)
    if not np.all(np.isfinite(freq)):
        raise DataError("freq has non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise DataError("freq is not strictly positive and increasing")
    return freq


def _impedance(freq, y11):
    freq = _frequencies(freq)
    y11 = _vector(y11, "iufc", "y11").astype(complex)
    if y11.size != freq.size:
        raise DataError(f"{y11.size} values of y11 for {freq.size} frequencies")
    if not np.all(np.isfinite(y11)):
        raise DataError("y11 has non-finite values")
    with np.errstate(divide="ignore", over="ignore", invalid="ignore"):
        z = 1 / y11
    if not np.all(np.isfinite(z)):
        raise DataError("y11 is zero, an open port, at some frequency")
    return freq, z


def _quality(reactance, resistance):
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = reactance / resistance

    # a lossless point may carry a resistance of -0.0, so take the sign from the reactance alone
    return np.where(resistance == 0, np.copysign(np.inf, reactance), ratio)


def inductor_from_y(freq, y11):
    """Equivalent L in H and Q at each frequency in Hz, from arrays of frequency and Y11."""
    freq, z = _impedance(freq, y11)
    return freq, z.imag / (2 * np.pi * freq), _quality(z.imag, z.real)


def _capacitive(freq, z):
    with np.errstate(divide="ignore", over="ignore"):
        capacitance = -1 / (2 * np.pi * freq * z.imag)
    if not np.all(np.isfinite(capacitance)):
        raise DataError("Im(1/Y11) is zero at some frequency, so C is undefined there")
    return capacitance, _quality(-z.imag, z.real)


def capacitor_from_y(freq, y11):
    """Equivalent C in F and Q at each frequency in Hz, from arrays of frequency and Y11."""
    freq, z = _impedance(freq, y11)
    return (freq, *_capacitive(freq, z))


def capacitor_at(f, y11):
    """Equivalent C in F and Q of admittances of any shape, all at the one frequency f in Hz."""
    (f,) = _frequencies([f])
    y11 = np.asarray(y11, dtype=complex)
    if y11.size == 0 or not np.all(np.isfinite(y11)) or np.any(y11 == 0):
        raise DataError("y11 is empty, non-finite or zero")
    return _capacitive(f, 1 / y11)


def y11_of(network):
    """Frequencies in Hz and Y11 of a network; of an N-port this is port 1 with the other ports shorted."""
    if not isinstance(network, skrf.Network):
        raise DataError(f"not a scikit-rf network: {type(network).__name__}")
    if network.nports < 1 or network.f.size == 0:
        raise DataError("network has no ports or no frequency points")
    if not (np.all(np.isfinite(network.f)) and np.all(np.isfinite(network.s))):
        raise DataError("network has non-finite values")
    try:
        y11 = network.y[:, 0, 0]
    except (AttributeError, ValueError, np.linalg.LinAlgError) as error:
        raise DataError(f"network has no Y parameters: {error}") from None
    if not np.all(np.isfinite(y11)):
        raise DataError("network has non-finite values of Y11")
    return network.f.copy(), y11.copy()


def _one_port(network):
    freq, y11 = y11_of(network)
    if network.nports != 1:
        raise DataError(f"{network.nports}-port network where a one-port is expected")
    return freq, y11


def inductor(network):
    return inductor_from_y(*_one_port(network))


def capacitor(network):
    return capacitor_from_y(*_one_port(network))


def at(freq, values, f):
    """The value at frequency f in Hz, linearly interpolated; an f outside the data raises."""
    freq = _frequencies(freq)
    values = _vector(values, "iufc", "values")
    if values.size != freq.size:
        raise DataError(f"{values.size} values for {freq.size} frequencies")
    if np.any(np.isnan(values)):
        raise DataError("values have NaN")
    f = np.asarray(f)
    if f.dtype.kind not in "iuf" or f.ndim != 0:
        raise DataError(f"frequency {f!r} is not a number")
    if not freq[0] <= f <= freq[-1]:
        raise DataError(f"{f} Hz is outside the data, {freq[0]} to {freq[-1]} Hz")
    value = np.interp(f, freq, values)
    if not np.isfinite(value):
        raise DataError(f"no finite value at {f} Hz")
    return value
