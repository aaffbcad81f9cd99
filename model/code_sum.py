# ----------------------------------------------------------------------------
# code_sum.py
# Redundant weights and the code sum
# ----------------------------------------------------------------------------
"""Code weights W of decisions 1 to 11 and the output code that they sum to.

Decision i steps the array by p = W/2 units a side (decision 11 by one unit on
one side only). A weight is at most the sum of the later weights plus one, and
the redundancy q of a decision is that sum plus one, less its own weight.
"""

BITS = 10
WEIGHTS = (456, 252, 140, 80, 44, 24, 12, 8, 4, 2, 1)


def redundancy(weights=WEIGHTS):
    """q of each decision in code units."""
    return tuple(sum(weights[index + 1:]) + 1 - weight for index, weight in enumerate(weights))


def code_sum(decisions, weights=WEIGHTS):
    """Output code of one conversion from its decisions, decision 1 first, each
    0 or 1 as the logic registers it."""
    if len(decisions) != len(weights):
        raise ValueError(f"{len(decisions)} decisions for {len(weights)} weights")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"decisions {list(decisions)} are not all 0 or 1")
    return sum(weight for weight, decision in zip(weights, decisions) if decision)
