"""Steady-state fixed-point solver"""

import math

from ginkgo_pump.physics import ModelDomainError

TOLERANCE = 1e-6
LIMIT = 200


class Unconverged(RuntimeError):
    """The iteration reached its cap; the point has no result."""

    def __init__(self, iterations, residual, state):
        super().__init__(f"unconverged after {iterations} iterations, last change {residual:.3g} V")
        self.iterations = iterations
        self.residual = residual
        self.state = state


def solve(update, start, tolerance=TOLERANCE, limit=LIMIT):
    """The fixed point of update, a map of node voltages to node voltages.

    Each step averages the old and the new estimate and stops when the largest
    change is below tolerance, as in the iterative procedure of the reference
    dissertation (section 4.3.6, Listing 4.1). Returns (state, iterations)."""
    state = {node: _finite(node, value) for node, value in start.items()}
    residual = math.inf
    for iteration in range(1, limit + 1):
        estimate = update(state)
        if set(estimate) != set(state):
            raise ModelDomainError(f"update returned nodes {sorted(estimate)}, not {sorted(state)}")
        averaged = {node: (state[node] + _finite(node, estimate[node])) / 2 for node in state}
        residual = max(abs(averaged[node] - state[node]) for node in state)
        state = averaged
        if residual < tolerance:
            return state, iteration
    raise Unconverged(limit, residual, state)


def _finite(node, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelDomainError(f"node {node} is {value!r}, not a finite voltage")
    return float(value)
