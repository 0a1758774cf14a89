TAPS = {7: (7, 6), 31: (31, 28)}    # x^7 + x^6 + 1 and x^31 + x^28 + 1


def prbs(order, count, seed=None):
    """count bits of the Fibonacci LFSR d[n] = d[n-a] xor d[n-b] for the order's taps.

    seed sets d[n-1] .. d[n-order] (bit 0 is d[n-1]) and must be nonzero. All ones
    is the default.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}, only {sorted(TAPS)}")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if not 0 < state <= mask:
        raise ValueError(f"PRBS{order} seed must be in 1..{mask}, not {seed}")
    first, second = TAPS[order]

    bits = []
    for _ in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)
