"""Redundant-to-binary decoder"""

import numpy as np


def decode(decisions, data):
    """Binary codes from decisions (array of 0 and 1, last axis over the M decisions):
    D = sum(d_k w_k) - R/2, clipped to 0 .. 2^N - 1."""
    weights = np.asarray(data["weights"], dtype=float)
    raw = np.asarray(decisions, dtype=float) @ weights
    return np.clip(np.rint(raw - data["decoder_offset"]), 0, 2 ** data["bits"] - 1).astype(int)
