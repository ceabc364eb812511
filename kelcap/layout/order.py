"""Common-centroid order of the finger pairs in one row."""


def pair_order(fingers):
    """Device name of each drain pair along the row, left to right.

    fingers maps device names to even finger counts, in the group's order. Each
    device puts half of its pairs on either side of the row centre, spread
    evenly over that half, and the right half mirrors the left. A device with
    an odd number of pairs keeps one for the middle, so the order is exactly
    symmetric only when at most one device has an odd number of pairs.
    """
    pairs = {}
    for name, count in fingers.items():
        if count <= 0 or count % 2:
            raise ValueError(f"{name} has {count} fingers; it needs an even number above zero")
        pairs[name] = count // 2

    keyed = []
    for index, (name, count) in enumerate(pairs.items()):
        half = count // 2
        keyed.extend(((step + 0.5) / half, index, name) for step in range(half))
    left = [name for _, _, name in sorted(keyed)]
    middle = [name for name, count in pairs.items() if count % 2]
    return left + middle + left[::-1]
