import numpy as np

from model.dwa import TOP_LEVEL


def second_order(levels):
    """Codes 0..8 for an input in levels (0 to 8), error feedback with NTF (1 - z^-1)^2.

    u[n] = x[n] - 2 e[n-1] + e[n-2], v[n] = clamp(round(u[n])), e[n] = v[n] - u[n]
    """
    codes = np.empty(len(levels), dtype=int)
    last, before = 0.0, 0.0
    for index, level in enumerate(levels):
        wanted = level - 2 * last + before
        code = min(max(int(np.floor(wanted + 0.5)), 0), TOP_LEVEL)
        codes[index] = code
        last, before = code - wanted, last
    return codes
