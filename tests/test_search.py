# ==============================================================================
# test_search.py    Global search on a made-up pair
# ==============================================================================

import math
import tomllib
import unittest
from pathlib import Path

import numpy as np

from mikbody import search

CASE = tomllib.loads((Path(__file__).resolve().parent / "cases" / "size" / "pair.toml").read_text())

# A scrambled Sobol sample of 16 puts one point in every cell of a 4 by 4
# grid, so the sample alone is every point of the pair
EVERY = search.Settings(seed=7, sample=16, budget=16, starts=1)
LOCAL = search.Settings(seed=7, sample=4, budget=16, starts=2)
# a sample of 8, an evolution of 6 points a generation, no local steps to speak of
EVOLVED = search.Settings(seed=7, sample=8, budget=17, starts=1, population=6, evolution=8)


# ------------------------------------------------------------------------------
# Made-up pair
# ------------------------------------------------------------------------------

def pair_figures(width, length):
    constants = CASE["constants"]
    gm = constants["current_na"] * 1e-9 / (constants["slope"] * constants["thermal_voltage_mv"] * 1e-3)
    load = (constants["load_pf"] + constants["gate_pf_per_um2"] * width * length) * 1e-12
    offset = 3 * math.sqrt(2) * constants["mismatch_mv_um"] / np.sqrt(width * length)
    return offset, gm / (2 * math.pi * load)


def pair_search(offset_limit=None, lengths=None, settings=EVERY):
    limits = CASE["limits"]
    offset_limit = offset_limit or limits["offset_mv"]
    widths = CASE["range"]["input.w"]
    lengths = lengths or CASE["range"]["input.l"]
    dimensions = [search.Dimension("input.w", tuple(widths)), search.Dimension("input.l", tuple(lengths))]
    rows = [search.Row("offset", "offset", "max", offset_limit, offset_limit, "mV"),
            search.Row("follower_bandwidth", "bandwidth", "min", limits["bandwidth_hz"], limits["bandwidth_hz"],
                       "Hz")]

    def evaluate(indices):
        width = np.asarray(widths)[indices[:, 0]]
        length = np.asarray(lengths)[indices[:, 1]]
        offset, bandwidth = pair_figures(width, length)
        return np.column_stack([offset, bandwidth]), (width + 0.5) * (length + 0.5)

    return search.Search(dimensions, rows, evaluate, settings)


def sizes_at(outcome, position):
    dimensions = outcome.search.dimensions
    return tuple(dimension.values[index] for dimension, index in zip(dimensions, outcome.points.indices[position]))


class Pair(unittest.TestCase):
    def test_sample_is_every_point(self):
        outcome = pair_search().run()
        self.assertEqual(len({tuple(point) for point in outcome.points.indices}), 16)

    def test_hand_calculation(self):
        # Offset: W L >= (3 sqrt(2) 5 / 6)^2 = 12.5 um2. Bandwidth: gm = 10 nA /
        # (1.5 x 25.85 mV) = 258 nS, so 1 pF + 0.05 pF W L <= 258 nS / (2 pi 20 kHz)
        # = 2.05 pF, W L <= 21.1 um2. Only W L = 16 fits, and of 2/8, 4/4, 8/2 and
        # 16/1 the drawn area is least at 4/4 (20.25 um2).
        outcome = pair_search().run()
        chosen = outcome.chosen()
        self.assertIsNotNone(chosen)
        self.assertEqual(sizes_at(outcome, chosen), (4.0, 4.0))
        self.assertAlmostEqual(outcome.points.area[chosen], 20.25)
        self.assertAlmostEqual(outcome.points.values[chosen, 0], 3 * math.sqrt(2) * 5 / 4, places=9)
        self.assertEqual(int(np.sum(outcome.feasible())), 4)
        self.assertEqual(outcome.conflicts(), [])
        self.assertEqual(outcome.out_of_reach(), [])

    def test_local_search_finds_it(self):
        # four sampled points and the local steps from the best two
        outcome = pair_search(settings=LOCAL).run()
        chosen = outcome.chosen()
        self.assertIsNotNone(chosen)
        self.assertEqual(sizes_at(outcome, chosen), (4.0, 4.0))
        self.assertLessEqual(outcome.search.evaluations, LOCAL.budget)

    def test_just_inside(self):
        # 5.31 mV needs W L >= 15.96 um2, still met by W L = 16; 5.30 mV needs
        # 16.02 um2, which only W L = 32 and up give, past the bandwidth
        outcome = pair_search(offset_limit=5.31).run()
        self.assertEqual(sizes_at(outcome, outcome.chosen()), (4.0, 4.0))
        outcome = pair_search(offset_limit=5.30).run()
        self.assertIsNone(outcome.chosen())
        self.assertEqual(outcome.out_of_reach(), [])
        self.assertEqual(outcome.conflicts(), [["offset", "follower_bandwidth"]])

    def test_target_past_reach_together(self):
        # 3 mV needs W L >= 50 um2, which the bandwidth forbids above 21.1 um2.
        # W L = 64 and 128 meet the offset alone, so the offset is within reach
        # and only the pair conflicts; the best offset is at 16/8.
        outcome = pair_search(offset_limit=3.0).run()
        self.assertIsNone(outcome.chosen())
        self.assertEqual(outcome.out_of_reach(), [])
        self.assertEqual(outcome.conflicts(), [["offset", "follower_bandwidth"]])
        value, at_target, at_limit = outcome.best_alone()["offset"]
        self.assertAlmostEqual(value, pair_figures(16.0, 8.0)[0])
        self.assertTrue(at_target and at_limit)

    def test_target_past_reach_alone(self):
        # With lengths up to 3 um, W L stops at 48 um2 and the offset at
        # 3.06 mV, so no point meets 3 mV even without the bandwidth and the
        # offset conflicts on its own
        outcome = pair_search(offset_limit=3.0, lengths=CASE["short"]["input.l"]).run()
        self.assertIsNone(outcome.chosen())
        self.assertEqual(outcome.out_of_reach(), ["offset"])
        self.assertEqual(outcome.conflicts(), [["offset"]])
        value, at_target, at_limit = outcome.best_alone()["offset"]
        self.assertAlmostEqual(value, 3 * math.sqrt(2) * 5 / math.sqrt(48.0))
        self.assertFalse(at_target or at_limit)
        self.assertTrue(outcome.best_alone()["follower_bandwidth"][2])

    def test_evolution_finds_it(self):
        # the evolution from the best six of eight sampled points meets 4/4 within its count
        outcome = pair_search(settings=EVOLVED).run()
        self.assertEqual(sizes_at(outcome, outcome.chosen()), (4.0, 4.0))
        self.assertLessEqual(outcome.search.evaluations, EVOLVED.budget)
        again = pair_search(settings=EVOLVED).run()
        np.testing.assert_array_equal(outcome.points.indices, again.points.indices)

    def test_second_round(self):
        # a sample of four points without a local step misses every point of W L = 16;
        # the round with the next seed finds two of them and the third round is not run
        one = search.Settings(seed=7, sample=4, budget=4, starts=1, rounds=1)
        three = search.Settings(seed=7, sample=4, budget=4, starts=1, rounds=3)
        self.assertIsNone(pair_search(settings=one).run().chosen())
        outcome = pair_search(settings=three).run()
        self.assertEqual(outcome.search.evaluations, 8)
        self.assertEqual(int(np.sum(outcome.feasible())), 2)
        self.assertIn(sizes_at(outcome, outcome.chosen()), [(2.0, 8.0), (4.0, 4.0), (8.0, 2.0), (16.0, 1.0)])

    def test_conflict_built_by_dropping(self):
        # sets of one row are each met by some point, so the set is built from the whole
        outcome = pair_search(offset_limit=3.0).run()
        self.assertEqual(outcome.conflicts(largest=1), [["offset", "follower_bandwidth"]])

    def test_same_seed_same_outcome(self):
        first = pair_search(settings=LOCAL).run()
        second = pair_search(settings=LOCAL).run()
        np.testing.assert_array_equal(first.points.indices, second.points.indices)
        np.testing.assert_array_equal(first.points.values, second.points.values)
        self.assertEqual(first.chosen(), second.chosen())
        self.assertEqual(first.ends, second.ends)


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

class Picks(unittest.TestCase):
    def test_least_area_both_orders(self):
        self.assertEqual(search.least_area([20.25, 21.25], [True, True], [(0,), (1,)]), 0)
        self.assertEqual(search.least_area([21.25, 20.25], [True, True], [(1,), (0,)]), 1)

    def test_least_area_equal_areas_both_orders(self):
        # equal areas go to the lesser indices, whichever came first
        self.assertEqual(search.least_area([20.25, 20.25], [True, True], [(0, 1), (1, 0)]), 0)
        self.assertEqual(search.least_area([20.25, 20.25], [True, True], [(1, 0), (0, 1)]), 1)

    def test_least_area_ignores_infeasible(self):
        ties = [(0,), (1,), (2,)]
        self.assertEqual(search.least_area([10.0, 21.25, 20.25], [False, True, True], ties), 2)
        self.assertEqual(search.least_area([20.25, 21.25, 10.0], [True, True, False], ties), 0)
        self.assertIsNone(search.least_area([10.0], [False], ties[:1]))

    def test_missing_rows_rank_behind(self):
        # a point without one figure ranks ahead of one without two, and behind a finite shortfall below 1
        rows = [search.Row("offset", "offset", "max", 6.0, 6.0),
                search.Row("follower_bandwidth", "bandwidth", "min", 2e4, 2e4)]
        values = np.array([[math.nan, math.nan], [7.0, math.nan], [7.0, 1e4]])
        short = search.violation(values, rows)
        self.assertEqual(list(np.argsort(short)), [2, 1, 0])
        self.assertEqual(list(search.feasible(values, rows)), [False, False, False])
        self.assertEqual(list(search.feasible([[6.0, 2e4]], rows)), [True])

    def test_pair_moves_keep_ratio(self):
        dimensions = [search.Dimension("input.w", (1.0, 2.0, 4.0)), search.Dimension("replica.w", (1.0, 2.0))]
        moves = search.Search(dimensions, [], None, EVERY).pair_moves(np.array([1, 0]))
        self.assertEqual(sorted(tuple(int(value) for value in move) for move in moves), [(0, 1), (2, 1)])

    def test_frontier_both_orders(self):
        self.assertEqual(search.frontier([1.0, 2.0, 3.0], [3.0, 1.0, 2.0], True, True), [0, 1])
        self.assertEqual(search.frontier([3.0, 2.0, 1.0], [2.0, 1.0, 3.0], True, True), [2, 1])

    def test_frontier_high_figure(self):
        # bandwidth against supply current, the bandwidth better high
        self.assertEqual(search.frontier([1.0, 2.0, 3.0], [10.0, 30.0, 20.0], True, False), [0, 1])
        self.assertEqual(search.frontier([3.0, 2.0, 1.0], [20.0, 30.0, 10.0], True, False), [2, 1])
        self.assertEqual(search.frontier([1.0, 2.0], [math.nan, 30.0], True, False), [1])


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

class Refusals(unittest.TestCase):
    def test_sample_not_a_power_of_two(self):
        with self.assertRaisesRegex(search.SearchError, "power of two"):
            search.Settings(seed=1, sample=12, budget=64, starts=1)

    def test_budget_below_sample(self):
        with self.assertRaisesRegex(search.SearchError, "less than the sample"):
            search.Settings(seed=1, sample=16, budget=15, starts=1)

    def test_evolution_outside_budget(self):
        with self.assertRaisesRegex(search.SearchError, "less than the sample"):
            search.Settings(seed=1, sample=16, budget=31, starts=1, population=8, evolution=16)
        with self.assertRaisesRegex(search.SearchError, "population of 5"):
            search.Settings(seed=1, sample=16, budget=64, starts=1, population=4, evolution=16)

    def test_empty_range(self):
        with self.assertRaisesRegex(search.SearchError, "input.w is empty"):
            search.Dimension("input.w", ())

    def test_evaluator_shape(self):
        dimensions = [search.Dimension("input.w", (2.0, 4.0))]
        rows = [search.Row("offset", "offset", "max", 6.0, 6.0),
                search.Row("follower_bandwidth", "bandwidth", "min", 2e4, 2e4)]
        settings = search.Settings(seed=1, sample=2, budget=2, starts=1)
        one_row = search.Search(dimensions, rows, lambda indices: (np.ones((len(indices), 1)),
                                                                   np.ones(len(indices))), settings)
        with self.assertRaisesRegex(search.SearchError, "evaluator gave shapes"):
            one_row.run()
        area_column = search.Search(dimensions, rows, lambda indices: (np.ones((len(indices), 2)),
                                                                       np.ones((len(indices), 1))), settings)
        with self.assertRaisesRegex(search.SearchError, "evaluator gave shapes"):
            area_column.run()


if __name__ == "__main__":
    unittest.main()
