# ==============================================================================
# search.py    Seeded global search over discrete ranges
# ==============================================================================

# The search knows no cell. A problem brings its ranges, its rows and a batch
# evaluator that returns, for every point, the worst-corner figure of each row
# and the area; the search returns the least-area point that meets every target.
#
# It runs in three stages within one count of evaluations: a scrambled Sobol
# sample over the whole space; differential evolution (scipy's, on the indices
# of the ranges) seeded with the best points of the sample; then local searches
# of one-step moves from the best points found, which take the last steps to a
# target and then trade area against the rows.

import itertools
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc


class SearchError(ValueError):
    pass


# A row without a figure counts as this far short of its target, so that a
# point with fewer such rows ranks ahead of one with more
MISSING = 1.0

# Differential evolution: the scale of the difference vector and the share of
# coordinates taken from the trial vector
MUTATION = 0.7
RECOMBINATION = 0.9
STRATEGY = "best1bin"

# Steps, summed over the sizes, between any two starts of the local searches
SPREAD = 4


@dataclass(frozen=True)
class Dimension:
    name: str
    values: tuple

    def __post_init__(self):
        if not self.values:
            raise SearchError(f"range {self.name} is empty")
        if list(self.values) != sorted(set(self.values)):
            raise SearchError(f"range {self.name} must hold distinct values in rising order")


@dataclass
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    target: float
    unit: str = ""
    stretch: bool = False
    rule: bool = False

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise SearchError(f"row {self.name}: the sense must be min or max, not {self.sense!r}")

    @property
    def gating(self):
        return not self.stretch

    def met(self, value, bound=None):
        bound = self.target if bound is None else bound
        value = np.asarray(value, dtype=float)
        with np.errstate(invalid="ignore"):
            found = value <= bound if self.sense == "max" else value >= bound
        return found & np.isfinite(value)

    def shortfall(self, value):
        # how far past the target, as a fraction of it; a point without a figure is infinitely short
        value = np.asarray(value, dtype=float)
        excess = value - self.target if self.sense == "max" else self.target - value
        short = np.maximum(excess, 0.0) / max(abs(self.target), 1e-12)
        return np.where(np.isfinite(value), short, np.inf)

    def better(self, values):
        # index of the best value, the first of equals; NaN never wins
        values = np.where(np.isfinite(values), values, np.inf if self.sense == "max" else -np.inf)
        return int(np.argmin(values) if self.sense == "max" else np.argmax(values))


@dataclass
class Settings:
    seed: int
    sample: int            # quasi-random points, a power of two
    budget: int            # evaluations of a round, the sample included
    starts: int            # local searches, from the best points found
    population: int = 0    # points of a generation of the evolution; 0 runs none
    evolution: int = 0     # evaluations of the evolution, within the budget
    rounds: int = 1        # rounds at most, each with the next seed, while no point meets every target
    batch: int = 512

    def __post_init__(self):
        if self.sample < 1 or self.sample & (self.sample - 1):
            raise SearchError(f"the sample must be a power of two, not {self.sample}")
        if self.budget < self.sample + self.evolution:
            raise SearchError(f"the budget of {self.budget} evaluations is less than the sample of "
                              f"{self.sample} and the evolution of {self.evolution}")
        if self.starts < 1:
            raise SearchError("the search needs at least one start")
        if self.rounds < 1:
            raise SearchError("the search needs at least one round")
        if self.population < 0 or self.evolution < 0:
            raise SearchError("the population and the evolution's evaluations must not be negative")
        if self.evolution and not 5 <= self.population <= self.sample:
            raise SearchError(f"an evolution needs a population of 5 to the sample's {self.sample} points, "
                              f"not {self.population}")


@dataclass
class Points:
    """Every evaluated point: its indices, row values (worst corner) and area."""
    indices: np.ndarray
    values: np.ndarray
    area: np.ndarray
    order: dict = field(default_factory=dict)

    def __len__(self):
        return len(self.indices)


def violation(values, rows):
    # summed shortfall of the gating rows, one number a point; a row without a figure counts MISSING
    values = np.atleast_2d(values)
    total = np.zeros(len(values))
    for column, row in enumerate(rows):
        if row.gating:
            short = row.shortfall(values[:, column])
            total = total + np.where(np.isfinite(short), short, MISSING)
    return total


def feasible(values, rows):
    # every gating row has a figure that meets its target
    values = np.atleast_2d(values)
    found = np.ones(len(values), dtype=bool)
    for column, row in enumerate(rows):
        if row.gating:
            found &= row.met(values[:, column])
    return found


def ranking(values, area, rows):
    """Sort keys of points: feasible first by area, the rest by shortfall; lower is better."""
    short = violation(values, rows)
    meets = feasible(values, rows)
    return np.where(meets, 0, 1), np.where(meets, area, short)


def least(keys, tiebreak):
    # position of the best key, ties to the least tiebreak tuple
    first, second = keys
    order = sorted(range(len(first)), key=lambda index: (first[index], second[index], tiebreak[index]))
    return order[0]


def least_area(areas, feasible, ties):
    """Position of the least area among feasible points, None without any.

    Equal areas go to the least tie key (a point's indices), so the pick does
    not hang on the order in which the points were evaluated.
    """
    positions = [index for index, ok in enumerate(feasible) if ok]
    if not positions:
        return None
    return min(positions, key=lambda index: (areas[index], tuple(ties[index])))


class Search:
    COMBINED = 6

    def __init__(self, dimensions, rows, evaluate, settings, progress=None):
        self.dimensions = list(dimensions)
        self.rows = list(rows)
        self.evaluate_batch = evaluate
        self.settings = settings
        self.progress = progress
        self.sizes = np.array([len(dimension.values) for dimension in self.dimensions])
        self.points = Points(np.zeros((0, len(self.dimensions)), dtype=np.int64),
                             np.zeros((0, len(self.rows))), np.zeros(0))
        self.evaluations = 0
        # the round and the evaluations before it; a round may evaluate up to the ceiling
        self.round, self.base, self.ceiling = 0, 0, settings.budget

    # points ---------------------------------------------------------------

    def evaluate(self, indices, limit=None):
        """Evaluate the points not seen yet, within the budget or another limit; the positions of all seen.

        A point left out by the count has the position None.
        """
        if len(indices) == 0:
            return []
        indices = np.atleast_2d(np.asarray(indices, dtype=np.int64))
        fresh, seen = [], set()
        for row in indices:
            key = tuple(int(value) for value in row)
            if key not in self.points.order and key not in seen:
                seen.add(key)
                fresh.append(key)
        room = (self.ceiling if limit is None else limit) - self.evaluations
        fresh = fresh[:max(room, 0)]
        for start in range(0, len(fresh), self.settings.batch):
            part = np.array(fresh[start:start + self.settings.batch], dtype=np.int64)
            values, area = self.evaluate_batch(part)
            values, area = np.asarray(values, dtype=float), np.asarray(area, dtype=float)
            if values.shape != (len(part), len(self.rows)) or area.shape != (len(part),):
                raise SearchError(f"the evaluator gave shapes {values.shape} and {area.shape} "
                                  f"for {len(part)} points of {len(self.rows)} rows")
            base = len(self.points)
            self.points.indices = np.vstack([self.points.indices, part])
            self.points.values = np.vstack([self.points.values, values])
            self.points.area = np.concatenate([self.points.area, area])
            for offset, key in enumerate(part):
                self.points.order[tuple(int(value) for value in key)] = base + offset
            self.evaluations += len(part)
        return [self.points.order.get(tuple(int(value) for value in row)) for row in indices]

    def keys(self, positions):
        first, second = ranking(self.points.values[positions], self.points.area[positions], self.rows)
        ties = [tuple(self.points.indices[position]) for position in positions]
        return (first, second), ties

    def best_of(self, positions):
        positions = [position for position in positions if position is not None]
        keys, ties = self.keys(positions)
        return positions[least(keys, ties)]

    def better(self, candidate, incumbent):
        keys, ties = self.keys([candidate, incumbent])
        return least(keys, ties) == 0 and candidate != incumbent

    # moves ----------------------------------------------------------------

    def single_moves(self, point):
        moves = []
        for dimension in range(len(self.dimensions)):
            for step in (-1, 1):
                moved = point.copy()
                moved[dimension] += step
                if 0 <= moved[dimension] < self.sizes[dimension]:
                    moves.append(moved)
        return moves

    def pair_moves(self, point):
        # two sizes a step each: one up and the other down, for the trades that no
        # single step finds, and both the same way, which keeps their ratio
        moves = []
        for first, second in itertools.combinations(range(len(self.dimensions)), 2):
            for steps in ((1, -1), (-1, 1), (1, 1), (-1, -1)):
                moved = point.copy()
                moved[first] += steps[0]
                moved[second] += steps[1]
                if 0 <= moved[first] < self.sizes[first] and 0 <= moved[second] < self.sizes[second]:
                    moves.append(moved)
        return moves

    # run ------------------------------------------------------------------

    def sample(self):
        sampler = qmc.Sobol(d=len(self.dimensions), scramble=True, seed=self.settings.seed + self.round)
        unit = sampler.random_base2(int(math.log2(self.settings.sample)))
        return np.minimum((unit * self.sizes).astype(np.int64), self.sizes - 1)

    def ranked(self, positions, count):
        # the best `count` distinct positions, best first
        positions = list(dict.fromkeys(position for position in positions if position is not None))
        keys, ties = self.keys(positions)
        order = sorted(range(len(positions)), key=lambda index: (keys[0][index], keys[1][index], ties[index]))
        return [positions[index] for index in order[:count]]

    def evolve(self, seeds):
        """Differential evolution from the seed points, within the evolution's count of evaluations.

        Its objective ranks as the search does: a point that meets every target
        scores -1 / (1 + area), below every other, which scores its shortfall.
        """
        limit = self.base + self.settings.sample + self.settings.evolution
        rejected = 1e300

        def objective(population):
            indices = np.clip(np.rint(population.T), 0, self.sizes - 1).astype(np.int64)
            positions = self.evaluate(indices, limit)
            scores = np.full(len(positions), rejected)
            known = [index for index, position in enumerate(positions) if position is not None]
            if known:
                found = [positions[index] for index in known]
                values, area = self.points.values[found], self.points.area[found]
                meets = feasible(values, self.rows)
                scores[known] = np.where(meets, -1.0 / (1.0 + area), violation(values, self.rows))
            return scores

        generations = [0]

        def stop(intermediate_result):
            generations[0] += 1
            return self.evaluations >= limit

        start = self.points.indices[seeds].astype(float)
        differential_evolution(objective, [(0, size - 1) for size in self.sizes], init=start,
                               integrality=np.ones(len(self.sizes), dtype=bool), vectorized=True,
                               updating="deferred", seed=self.settings.seed + self.round, maxiter=limit, tol=0.0,
                               mutation=MUTATION, recombination=RECOMBINATION, strategy=STRATEGY, polish=False,
                               callback=stop)
        return generations[0]

    def run(self):
        """Rounds of sample, evolution and local searches, until a round finds a point that meets every target."""
        for self.round in range(self.settings.rounds):
            self.base, self.ceiling = self.evaluations, self.evaluations + self.settings.budget
            outcome = self.run_round()
            if np.any(feasible(self.points.values, self.rows)):
                break
            if self.round + 1 < self.settings.rounds:
                self.report(f"round {self.round + 1}: no point meets every target, a round with seed "
                            f"{self.settings.seed + self.round + 1} follows")
        return outcome

    def run_round(self):
        positions = self.evaluate(self.sample())
        self.report(f"sample of {len(set(positions))} points")
        if self.settings.evolution:
            seeds = self.ranked(positions, self.settings.population)
            if len(seeds) >= 5:
                generations = self.evolve(seeds)
                self.report(f"evolution of {generations} generations, {self.evaluations} evaluations")

        # starts: the best points of the round, each SPREAD or more steps from every other start
        starts = []
        for position in self.ranked(range(self.base, len(self.points)), len(self.points)):
            point = self.points.indices[position]
            if all(np.sum(np.abs(point - self.points.indices[other])) >= SPREAD for other in starts):
                starts.append(position)
            if len(starts) == self.settings.starts:
                break

        # local search from every start at once: single steps, then the best
        # few improving steps taken together; a search whose single steps stall
        # tries the pairs of steps, one such search a round, the best first,
        # since pairs cost many evaluations
        current = list(starts)
        paired = [False] * len(current)
        active = [True] * len(current)
        rounds = 0
        while any(active) and self.evaluations < self.ceiling:
            rounds += 1
            stalled = [index for index in range(len(current)) if active[index] and paired[index]]
            if stalled:
                order = self.ranked([current[index] for index in stalled], len(stalled))
                stalled = [min(index for index in stalled if current[index] == order[0])]
            moves = {}
            for index, position in enumerate(current):
                point = self.points.indices[position]
                if active[index] and not paired[index]:
                    moves[index] = self.single_moves(point)
                elif index in stalled:
                    moves[index] = self.pair_moves(point)
            seen = self.evaluate([move for index in moves for move in moves[index]])
            found, at = {}, 0
            for index, candidates in moves.items():
                found[index] = [(move, position) for move, position in
                                zip(candidates, seen[at:at + len(candidates)]) if position is not None]
                at += len(candidates)

            # the improving steps of a search, best first, combined two, three and more at a time
            combined = {}
            for index, pairs in found.items():
                improving = [(move, position) for move, position in pairs if self.better(position, current[index])]
                if len(improving) < 2 or paired[index]:
                    continue
                keys, ties = self.keys([position for _, position in improving])
                order = sorted(range(len(improving)), key=lambda i: (keys[0][i], keys[1][i], ties[i]))
                base = self.points.indices[current[index]]
                combos = []
                for count in range(2, min(len(order), self.COMBINED) + 1):
                    step = sum(improving[i][0] - base for i in order[:count])
                    combos.append(np.clip(base + step, 0, self.sizes - 1))
                combined[index] = combos
            seen = self.evaluate([move for index in combined for move in combined[index]])
            at = 0
            for index, combos in combined.items():
                found[index] += [(move, position) for move, position in
                                 zip(combos, seen[at:at + len(combos)]) if position is not None]
                at += len(combos)

            for index, pairs in found.items():
                if not pairs:
                    active[index] = False
                    continue
                best = self.best_of([position for _, position in pairs])
                if self.better(best, current[index]):
                    current[index], paired[index] = best, False
                elif not paired[index]:
                    paired[index] = True
                else:
                    active[index] = False
            self.report(f"local round {rounds}, {sum(active)} searches moving, {self.evaluations} evaluations")
        return Outcome(self, starts, current)

    def report(self, text):
        if self.progress:
            print(f"search: {text}", file=self.progress, flush=True)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    search: Search
    starts: list
    ends: list

    @property
    def points(self):
        return self.search.points

    @property
    def rows(self):
        return self.search.rows

    def feasible(self):
        return feasible(self.points.values, self.rows)

    def chosen(self):
        """Position of the least-area point that meets every target, None without one."""
        return least_area(self.points.area, self.feasible(), self.points.indices)

    def nearest(self):
        # the point nearest to meeting every target
        positions = list(range(len(self.points)))
        return self.search.best_of(positions)

    def best_alone(self):
        """Each row's best figure over every point, and whether it meets its target and limit."""
        found = {}
        for column, row in enumerate(self.rows):
            values = self.points.values[:, column]
            value = values[row.better(values)]
            found[row.name] = (float(value), bool(row.met(value)), bool(row.met(value, row.limit)))
        return found

    def conflicts(self, largest=3, most=6):
        """Sets of gating rows that no evaluated point meets together at their targets.

        Every set of up to `largest` rows is tried, and the smallest such sets
        found are returned, at most `most` of them. Where every such set is met
        by some point, one set is built by dropping rows from the whole while no
        point meets the rest: no row of it can be left out, though a smaller set
        of other rows may exist. Empty when some point meets every row.
        """
        gating = [column for column, row in enumerate(self.rows) if row.gating]
        meets = np.column_stack([self.rows[column].met(self.points.values[:, column]) for column in gating]) \
            if gating else np.zeros((len(self.points), 0), dtype=bool)
        if np.any(np.all(meets, axis=1)):
            return []
        for size in range(1, min(largest, len(gating)) + 1):
            found = []
            for subset in itertools.combinations(range(len(gating)), size):
                if not np.any(np.all(meets[:, subset], axis=1)):
                    found.append([self.rows[gating[column]].name for column in subset])
                    if len(found) == most:
                        break
            if found:
                return found
        # the rows met by most points are tried first, the first of equals first
        kept = list(range(len(gating)))
        for column in sorted(kept, key=lambda column: (-int(np.sum(meets[:, column])), column)):
            rest = [other for other in kept if other != column]
            if rest and not np.any(np.all(meets[:, rest], axis=1)):
                kept = rest
        return [[self.rows[gating[column]].name for column in kept]]

    def out_of_reach(self):
        # gating rows that no point meets at their limit, alone
        return [name for name, (_, _, at_limit) in self.best_alone().items()
                if self.rows[[row.name for row in self.rows].index(name)].gating and not at_limit]


def frontier(xs, ys, x_low, y_low):
    """Positions on the frontier of two figures, each better low or high; from the best x to the worst."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    sx = xs if x_low else -xs
    sy = ys if y_low else -ys
    valid = np.isfinite(sx) & np.isfinite(sy)
    order = sorted(np.flatnonzero(valid), key=lambda index: (sx[index], sy[index], index))
    front, best = [], math.inf
    for index in order:
        if sy[index] < best:
            front.append(int(index))
            best = sy[index]
    return front
