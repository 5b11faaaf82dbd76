# Spread of matched units

from __future__ import annotations


def pair_order(counts: tuple[int, ...]) -> list[int]:
    """Owners of the mirrored pairs of slots, outermost first, with each owner's pairs spread evenly."""
    pairs = []
    for owner, count in enumerate(counts):
        share = count // 2
        pairs += [((k + 0.5) / share, -count, owner) for k in range(share)]
    return [owner for _, _, owner in sorted(pairs)]


def point_symmetric(counts: tuple[int, ...]) -> list[int]:
    """Owner of each of sum(counts) slots, equal to that of its mirror slot, with an odd count in the middle."""
    total = sum(counts)
    slots = [None] * total
    for slot, owner in enumerate(pair_order(counts)):
        slots[slot] = slots[total - 1 - slot] = owner
    middle = [owner for owner, count in enumerate(counts) if count % 2]
    for slot, owner in zip((k for k in range(total) if slots[k] is None), middle):
        slots[slot] = owner
    return slots
