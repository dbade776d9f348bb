import numpy as np


def second_order_from_reset(level, count):
    """Ideal loop of this modulator from empty integrators: (bits 0/1, x2 after the last bit).

    v = sign(u + 12 x1 + 24 x2), k1 = 1/6, k2 = 1/4.
    """
    x1 = x2 = 0.0
    bits = []
    for _ in range(count):
        v = 1.0 if level + 12 * x1 + 24 * x2 >= 0 else -1.0
        bits.append(int(v > 0))
        x1, x2 = x1 + (level - v) / 6, x2 + x1 / 4
    return np.array(bits), x2
