import numpy as np

from ccii.model import ModelError

BISECTION_STEPS = 200


def finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: non-finite data")


def slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    finite("slope", x, y)
    if len(x) < 2 or len(x) != len(y):
        raise ModelError("slope: needs two or more points in pairs")
    spread = x - x.mean()
    if np.ptp(x) <= 0:
        raise ModelError("slope: the swept value does not move")
    return float(np.sum(spread * (y - y.mean())) / np.sum(spread**2))


def port(freq_low, z_low, freq_high, z_high):
    """R0 + (jwL || Rp || 1/jwCp) through two complex points.

    The shunt admittance 1/(Z - R0) has the same real part 1/Rp at both frequencies,
    which sets R0; its imaginary parts then give Cp and 1/L.
    """
    finite("port", np.array([freq_low, freq_high, z_low, z_high]))
    if not 0 < freq_low < freq_high:
        raise ModelError("port: needs two increasing positive frequencies")

    def unequal(r0):
        return (1 / (z_low - r0)).real - (1 / (z_high - r0)).real

    low, high = 0.0, z_low.real * (1 - 1e-9)
    if high <= 0 or unequal(low) * unequal(high) > 0:
        raise ModelError(f"port: no series resistance fits {z_low:.4g} and {z_high:.4g} ohm")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if unequal(low) * unequal(middle) <= 0:
            high = middle
        else:
            low = middle
    r0 = (low + high) / 2

    omega = 2 * np.pi * np.array([freq_low, freq_high])
    admittance = 1 / (np.array([z_low, z_high]) - r0)
    cp, inverse_l = np.linalg.solve(np.column_stack([omega, -1 / omega]), admittance.imag)
    rp = 1 / admittance[0].real
    if inverse_l <= 0 or rp <= 0 or cp < 0:
        raise ModelError(f"port: unphysical fit, L = {1 / inverse_l:.3g} H, Rp = {rp:.3g} ohm, Cp = {cp:.3g} F")
    return {"r0_ohm": float(r0), "l_h": float(1 / inverse_l), "rp_ohm": float(rp), "cp_f": float(cp)}


def capacitance(freq, admittance):
    """Least-squares C of a node admittance G + jwC, from its imaginary part."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    finite("capacitance", freq, admittance)
    if len(freq) < 1 or len(freq) != len(admittance) or np.any(freq <= 0):
        raise ModelError("capacitance: needs one or more positive frequencies in pairs")
    omega = 2 * np.pi * freq
    farad = np.sum(omega * admittance.imag) / np.sum(omega**2)
    if farad <= 0:
        raise ModelError(f"capacitance: {farad:.3g} F is not a capacitance")
    return float(farad)


def pole(freq, magnitude, gain):
    """Single pole at the -3 dB point of |i_Z/i_X| against the low-frequency gain."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    finite("pole", freq, magnitude, np.array([gain]))
    if len(freq) < 2 or len(freq) != len(magnitude) or np.any(np.diff(freq) <= 0):
        raise ModelError("pole: needs two or more increasing frequencies")
    level = gain / np.sqrt(2)
    if magnitude[0] <= level:
        raise ModelError(f"pole: already 3 dB down at {freq[0]:.3g} Hz")

    below = np.nonzero(magnitude <= level)[0]
    if len(below) == 0:
        raise ModelError(f"pole: not 3 dB down by {freq[-1]:.3g} Hz")
    last = below[0]
    first = last - 1
    fraction = (magnitude[first] - level) / (magnitude[first] - magnitude[last])
    return float(freq[first] * (freq[last] / freq[first]) ** fraction)


def noise(freq, density):
    """White floor and 1/f corner of density^2 = white^2 (1 + corner/f), fitted in relative error."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    finite("noise", freq, density)
    if len(freq) < 2 or len(freq) != len(density) or len(np.unique(freq)) < 2:
        raise ModelError("noise: needs two or more frequencies")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise ModelError("noise: frequencies and densities must be positive")

    power = density**2
    design = np.column_stack([np.ones_like(freq), 1 / freq]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)

    # a flat spectrum can leave a rounding residue of either sign in the 1/f term
    if abs(flicker) < 1e-9 * white_power * freq.min():
        flicker = 0.0
    if white_power <= 0 or flicker < 0:
        raise ModelError(f"noise: no white floor and 1/f corner fit, {white_power:.3g} A^2/Hz and {flicker:.3g} A^2")
    return {"noise_white_a": float(np.sqrt(white_power)), "noise_corner_hz": float(flicker / white_power)}
