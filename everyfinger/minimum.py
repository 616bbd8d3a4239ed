"""Least diffusion break count"""

import itertools
from collections import Counter

KINDS = ("nmos", "pmos")
MAX_COLUMNS = 8
# Memoised states before giving up, where the half adder in tests/cases needs about 27,000
STATE_LIMIT = 1_000_000


class MinimumError(ValueError):
    pass


def _row(fingers, kind):
    """Net pairs of one row and how many fingers hold each pair"""
    # Gates play no part in the count, so fingers with the same two nets are interchangeable
    pairs = Counter(tuple(sorted((finger.drain, finger.source)))
                    for finger in fingers if finger.kind == kind)
    return tuple(pairs), tuple(pairs.values())


def least_breaks(fingers, state_limit=STATE_LIMIT):
    """Fewest diffusion breaks over every pairing, column order and orientation"""
    fingers = list(fingers)
    for finger in fingers:
        if finger.kind not in KINDS:
            raise MinimumError(f"finger {finger.device}.{finger.index} has unknown kind '{finger.kind}'")
    (n_pairs, n_counts), (p_pairs, p_counts) = (_row(fingers, kind) for kind in KINDS)
    pairs = (n_pairs, p_pairs)
    columns = max(sum(n_counts), sum(p_counts))
    if columns > MAX_COLUMNS:
        raise MinimumError(f"brute force takes at most {MAX_COLUMNS} columns, not {columns}")
    memo = {}

    def placements(row, counts, open_net):
        """Each way one row can fill the next column: its counts after and its open net after"""
        own = counts[row]
        for index, count in enumerate(own):
            if not count:
                continue
            after = own[:index] + (count - 1,) + own[index + 1:]
            for left, right in dict.fromkeys((pairs[row][index], pairs[row][index][::-1])):
                if open_net in (None, left):
                    yield after, right

        # Sit the row out only while it has fewer fingers left, so gaps never outnumber the row difference
        if sum(own) < sum(counts[1 - row]):
            yield own, open_net

    def least(counts, opens):
        key = counts + opens
        if key in memo:
            return memo[key]
        if not any(counts[0] + counts[1]):
            return 0
        if len(memo) >= state_limit:
            raise MinimumError(f"state limit of {state_limit} reached")

        # Break before the next column, which frees both rows, or place a column that joins both open nets.
        # An early break never beats breaking as late as possible, so offering it at every column keeps the least.
        best = columns if opens == (None, None) else 1 + least(counts, (None, None))
        for (n_after, n_open), (p_after, p_open) in itertools.product(
                placements(0, counts, opens[0]), placements(1, counts, opens[1])):
            if best == 0:
                break
            best = min(best, least((n_after, p_after), (n_open, p_open)))
        memo[key] = best
        return best

    return least((n_counts, p_counts), (None, None))
