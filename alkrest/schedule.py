"""Column bench schedule."""

from dataclasses import dataclass, field

import numpy as np

ROWS = 15
SEED = 1515
ALL_ROWS = (1 << ROWS) - 1

# A vector's conversion makes its last decision before the ninth edge after the vector changes, and a
# write sampled on that edge lands in the next cycle 0, so a write block waits three cycles after a vector.
VECTOR_CYCLES = 5
WRITE_GUARD = 3

# Counts of the coupling bench, two near the middle of the range and one near each end
COUPLING_COUNTS = (2, 7, 8, 13)


@dataclass
class Plan:
    """Inputs driven after each rising edge, from the edge before the first write on.

    Entry i of each list is the level driven right after edge first_write - 1 + i.
    """

    write_enable: list = field(default_factory=list)
    address: list = field(default_factory=list)
    data: list = field(default_factory=list)
    activations: list = field(default_factory=list)
    sweep_counts: list = field(default_factory=list)
    sweep_start: int = None
    mixed_zero_rows: list = field(default_factory=list)
    coupling_vectors: list = field(default_factory=list)

    @property
    def cycles(self):
        return len(self.write_enable)

    def hold(self, cycles, activations=None):
        last = self.activations[-1] if self.activations else 0
        for _ in range(cycles):
            self.write_enable.append(0)
            self.address.append(self.address[-1] if self.address else 0)
            self.data.append(self.data[-1] if self.data else 0)
            self.activations.append(last if activations is None else activations)

    def write(self, rows, value):
        """One row a cycle. The activations keep their last level."""
        last = self.activations[-1] if self.activations else 0
        for row in rows:
            self.write_enable.append(1)
            self.address.append(row)
            self.data.append(value)
            self.activations.append(last)

    def write_idle(self, activations, cycles):
        """Write the rows that the activations leave idle, one a cycle with alternating data, holding the activations."""
        idle = [row for row in range(ROWS) if not activations >> row & 1]
        for step in range(cycles):
            self.write_enable.append(1)
            self.address.append(idle[step % len(idle)])
            self.data.append(step % 2)
            self.activations.append(activations)

    def vector(self, activations):
        """Hold one vector for exactly one conversion period, so exactly one conversion captures it after every earlier write."""
        self.hold(VECTOR_CYCLES, activations)


def random_rows(generator, count, rows=range(ROWS)):
    rows = list(rows)
    return sorted(int(row) for row in generator.choice(rows, size=count, replace=False))


def mask(rows):
    return sum(1 << row for row in rows)


def column_plan(seed=SEED):
    """Zeros with every row active, ones with a shuffled count sweep, then a mixed pattern."""
    generator = np.random.default_rng(seed)
    plan = Plan()

    # Write every row to zero, then convert with every row active
    plan.write(range(ROWS), 0)
    plan.vector(ALL_ROWS)

    # Write every row to one, then sweep the counts in a shuffled order
    plan.hold(WRITE_GUARD)
    plan.write(range(ROWS), 1)
    plan.sweep_counts = [int(count) for count in generator.permutation(ROWS + 1)]
    plan.sweep_start = plan.cycles
    for count in plan.sweep_counts:
        plan.vector(mask(random_rows(generator, count)))

    # Write zeros into about half the rows, then convert each half of a random split
    plan.hold(WRITE_GUARD)
    plan.mixed_zero_rows = random_rows(generator, ROWS // 2)
    plan.write(plan.mixed_zero_rows, 0)
    first_half = random_rows(generator, ROWS // 2 + 1)
    plan.vector(mask(first_half))
    plan.vector(ALL_ROWS ^ mask(first_half))
    return plan


def coupling_plan(seed=SEED):
    """Every row one, then each coupling count converted quietly and again while its idle rows are written."""
    generator = np.random.default_rng(seed)
    plan = Plan()
    plan.write(range(ROWS), 1)
    plan.hold(WRITE_GUARD)
    for count in COUPLING_COUNTS:
        activations = mask(random_rows(generator, count))
        plan.coupling_vectors.append(activations)

        # Convert quietly, with a guard before the writes start
        plan.hold(VECTOR_CYCLES + WRITE_GUARD, activations)

        # Write the idle rows through the next conversion's decisions
        plan.write_idle(activations, VECTOR_CYCLES)
        plan.hold(WRITE_GUARD, activations)
    return plan
