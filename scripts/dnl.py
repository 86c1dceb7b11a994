#!/usr/bin/env python3
# ============================================================================
# dnl.py  DNL, INL and missing codes from code density
# ============================================================================

import sys

import numpy as np

BITS = 10
LEAST_HITS = 10           # mean hits per inner code below which a ramp is too short


def read_codes(path):
    """Codes of a ramp, one integer a line."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            word = line.strip()
            if not word:
                continue
            try:
                codes.append(int(word))
            except ValueError:
                raise ValueError(f"{path}:{number}: {word!r} is not a code")
    return np.array(codes, dtype=int)


def histogram(codes, bits=BITS):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise ValueError(f"code outside 0 to {2 ** bits - 1}")
    return np.bincount(codes, minlength=2 ** bits)


# The end codes take the overdrive of the ramp, so they are left out of the
# density. Edge k is the transition from code k - 1 to code k, and its INL is
# the sum of the DNL of the codes below it, which is zero at both ends.
def linearity(hits, least_hits=LEAST_HITS):
    hits = np.asarray(hits, dtype=float)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < least_hits:
        raise ValueError(f"{mean:.1f} hits per code, fewer than {least_hits}")
    dnl = inner / mean - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.abs(dnl).max()),
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "inl_lsb": float(np.abs(inl).max()),
        "missing_codes": int(np.count_nonzero(inner == 0)),
        "hits_per_code": float(mean),
    }


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: dnl.py CODES")
    try:
        results = linearity(histogram(read_codes(argv[1])))
    except (OSError, ValueError) as error:
        raise SystemExit(f"dnl: {error}")
    for name in ("dnl_lsb", "dnl_min_lsb", "dnl_max_lsb", "inl_lsb", "missing_codes", "hits_per_code"):
        print(f"{name} = {results[name]:.6g}")


if __name__ == "__main__":
    main(sys.argv)
