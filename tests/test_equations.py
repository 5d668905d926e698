# ==============================================================================
# test_equations.py    Design equations against hand calculations
# ==============================================================================

import math
import unittest

from mikbody import equations as eq


def landed_loop(**changes):
    # small-signal values near the landed core at tt
    loop = {
        "gmb_a": 80e-9, "gmb_b": 80e-9, "gm_a": 234e-9, "gm_b": 234e-9,
        "gmb_replica_a": 40e-9, "gmb_replica_b": 40e-9, "gm_replica": 233e-9,
        "excess_gain": 2.0, "g_vg": 4e-9, "c_vg": 1e-12, "c_gate_bulk": 6.3e-12, "c_bulk": 0.4e-12,
        "g_junction": 0.0, "r_load": 14.75e6, "c_input": 0.98e-12,
        "gm9": 325e-9, "g_db": 3.3e-9, "c_db": 5.8e-12, "gm10": 325e-9,
        "g_gn": 3.3e-9, "c_gn": 0.73e-12, "gm15": 697e-9, "g_stage": 13.9e-9, "c_x": 10e-12,
        "c_miller": 5.03e-12,
    }
    loop.update(changes)
    return loop


def plain_loop():
    # no replica loop, no MIBD capacitance, a far output pole: a two-stage Miller amplifier
    return landed_loop(excess_gain=0.0, g_vg=1.0, c_vg=0.0, c_gate_bulk=0.0, c_bulk=0.0, c_input=0.0,
                       g_db=0.0, c_db=0.0, c_gn=0.0, c_x=1e-15, gm15=1e-3, g_stage=1e-9)


# ------------------------------------------------------------------------------
# MIBD input
# ------------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def test_thermal_voltage(self):
        # 1.380649e-23 x 300.15 / 1.602176634e-19
        self.assertAlmostEqual(eq.thermal_voltage(27.0), 0.0258649, places=6)

    def test_total_capacitance_holds_bulk_and_inputs(self):
        self.assertAlmostEqual(eq.total_capacitance([6.7e-12], [1e-12, 1e-12]), 8.7e-12, places=20)

    def test_input_transconductance(self):
        self.assertAlmostEqual(eq.input_transconductance(80e-9, 0.5), 40e-9, places=15)

    def test_weights(self):
        self.assertAlmostEqual(eq.hf_weight(1e-12, 8e-12), 0.125)
        self.assertAlmostEqual(eq.dc_weight(10e6, [10e6, 10e6]), 0.5)
        # 100 nS over 200 nS and 2 nS of junction
        self.assertAlmostEqual(eq.dc_weight(10e6, [10e6, 10e6], 2e-9), 100 / 202, places=9)

    def test_input_weight_ends(self):
        self.assertAlmostEqual(abs(eq.input_weight(1e-6, 10e6, 1e-12, 2, 6e-12)), 0.5, places=6)
        # 1 pF over 2 pF and 6 pF
        self.assertAlmostEqual(abs(eq.input_weight(1e9, 10e6, 1e-12, 2, 6e-12)), 0.125, places=6)

    def test_bulk_voltage(self):
        self.assertAlmostEqual(eq.bulk_voltage([0.25, 0.25], [0.2, 0.3]), 0.125)
        with self.assertRaises(ValueError):
            eq.bulk_voltage([0.25], [0.2, 0.3])

    def test_noise_scaling(self):
        self.assertAlmostEqual(eq.noise_scaling(8e-12, 1e-12), 64.0)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

class TransferTest(unittest.TestCase):

    def test_open_loop_gain_and_transfer(self):
        self.assertAlmostEqual(eq.open_loop_gain(40e-9, 4e-9, 700e-9, 50e-9), 140.0, places=9)
        self.assertAlmostEqual(eq.voltage_transfer(140.0), 140 / 141)

    def test_gain_errors_by_hand(self):
        # g_x = 13.9 nS + 0.5/14.8 Mohm = 47.684 nS, loop = 700 nS x 24 x 0.5 = 8400 nS
        # Y1: 47.684/8447.684 = 0.5645 %, Y2: (13.9 + 67.568)/8447.684 = 0.9644 %
        error_y1, error_y2 = eq.gain_errors(700e-9, 24.0, 24.0, 0.5, 13.9e-9, 14.8e6)
        self.assertAlmostEqual(error_y1, 0.5645, places=3)
        self.assertAlmostEqual(error_y2, 0.9644, places=3)

    def test_gain_error_sign_of_each_side(self):
        # a stronger input side lifts the Y1 gain above one, which still counts as an error
        over, _ = eq.gain_errors(700e-9, 25.0, 24.0, 0.5, 13.9e-9, 14.8e6)
        under, _ = eq.gain_errors(700e-9, 23.0, 24.0, 0.5, 13.9e-9, 14.8e6)
        self.assertGreater(over, 0.0)
        self.assertGreater(under, 0.5645)

    def test_side_coefficients_by_hand(self):
        # share 0.99, unbalance 1 - 0.99 = 0.01
        # A: (80 - 0.99 x 40 x 0.01)/3.3 = 24.1224, B: (0.99 x 80 + 0.396)/3.3 = 24.1200
        a_side_a, a_side_b = eq.side_coefficients(80e-9, 80e-9, 230e-9, 230e-9, 40e-9, 40e-9, 230e-9,
                                                  99.0, 0.99, 3.3e-9)
        self.assertAlmostEqual(a_side_a, 24.1224, places=3)
        self.assertAlmostEqual(a_side_b, 24.1200, places=3)

    def test_current_transfer_and_x_resistance(self):
        self.assertAlmostEqual(eq.current_transfer(700e-9, 700e-9, 175.0), 175 / 176)
        # 1/(47.784 nS x 176)
        self.assertAlmostEqual(eq.x_resistance(47.784e-9, 175.0), 118908, delta=5)


# ------------------------------------------------------------------------------
# Poles
# ------------------------------------------------------------------------------

class PoleTest(unittest.TestCase):

    def test_mirror_pole(self):
        # 330 nS/(2 pi 5.76 pF)
        self.assertAlmostEqual(eq.mirror_pole(330e-9, 5.76e-12), 9118, delta=2)

    def test_miller_pole(self):
        # 3.3 nS/(2 pi (0.73 + 15.6 x 5.03) pF)
        self.assertAlmostEqual(eq.miller_pole(3.3e-9, 0.73e-12, 5.03e-12, 14.6), 6.632, places=2)

    def test_output_pole(self):
        # 700 nS x 5 pF/(2 pi (50 + 7 + 3.5) pF^2)
        self.assertAlmostEqual(eq.output_pole(700e-9, 10e-12, 5e-12, 0.7e-12), 9207, delta=2)

    def test_follower_bandwidth(self):
        # 40 nS/(2 pi 5 pF)
        self.assertAlmostEqual(eq.follower_bandwidth(40e-9, 5e-12), 1273.2, places=1)


# ------------------------------------------------------------------------------
# Small-signal model
# ------------------------------------------------------------------------------

class LoopTest(unittest.TestCase):

    def test_dc_matches_closed_form(self):
        loop = plain_loop()
        gain = eq.loop_response(1e-4, loop, "y1")
        error_y1, error_y2 = eq.gain_errors(loop["gm15"], 80e-9 / 3.3e-9, 80e-9 / 3.3e-9, 0.5, 1e-9, 14.75e6)
        self.assertAlmostEqual(100 * abs(1 - gain.real), error_y1, places=6)
        gain = eq.loop_response(1e-4, loop, "y2")
        self.assertAlmostEqual(100 * abs(1 + gain.real), error_y2, places=6)

    def test_two_stage_bandwidth_by_hand(self):
        # gm_i = 80 nS x 0.5 into 5.03 pF: 40e-9/(2 pi 5.03e-12) = 1265.6 Hz, no peaking
        f3db, peaking = eq.closed_loop_figures(plain_loop())
        self.assertAlmostEqual(f3db, 1265.6, delta=1265.6 * 0.02)
        self.assertLess(peaking, 0.01)

    def test_gain_node_current_refers_to_the_bulk(self):
        # 1 A into GN needs 1/(80 nS) at the bulk, so X moves by -1/(80 nS x 0.5)
        value = eq.loop_response(1e-4, plain_loop(), "gn")
        self.assertAlmostEqual(value.real / -2.5e7, 1.0, places=3)

    def test_x_current_sees_the_loop(self):
        # Rx = 1/(g_x (1 + T)) at DC
        loop = plain_loop()
        g_x = eq.x_conductance(loop["g_stage"], loop["r_load"], 0.5)
        loop_gain = loop["gm15"] * 80e-9 / 3.3e-9 * 0.5 / g_x
        value = eq.loop_response(1e-4, loop, "x")
        self.assertAlmostEqual(value.real / eq.x_resistance(g_x, loop_gain), 1.0, places=4)

    def test_replica_loop_removes_the_mirror_loss(self):
        # a 1 % weaker mirror gives a Y1 gain above one without the replica loop, and
        # about the gain of an exact mirror with it
        weak = landed_loop(gm10=0.99 * 325e-9, g_db=0.0)
        exact = landed_loop(g_db=0.0)
        loose = dict(weak, excess_gain=0.0)
        gain_loose = abs(eq.loop_response(1e-3, loose, "y1"))
        gain_weak = abs(eq.loop_response(1e-3, weak, "y1"))
        gain_exact = abs(eq.loop_response(1e-3, exact, "y1"))
        self.assertGreater(gain_loose, 1.0)
        self.assertLess(abs(gain_weak - gain_exact), 0.2 * abs(gain_loose - gain_exact))

    def test_unknown_drive_fails(self):
        with self.assertRaises(ValueError):
            eq.loop_response(1.0, landed_loop(), "y3")

    def test_loop_without_roll_off_fails(self):
        loop = plain_loop()
        with self.assertRaises(ValueError):
            eq.closed_loop_figures(loop, high=100.0)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

class SupplyTest(unittest.TestCase):

    def test_replica_loop_gain(self):
        # 112/sqrt(1 + (100/47.3)^2)
        self.assertAlmostEqual(abs(eq.replica_loop_gain(100.0, 112.0, 47.3)), 47.89, places=2)

    def test_residual(self):
        self.assertAlmostEqual(eq.replica_residual(1.0, 9.0), 0.1)

    def test_matched_copy_cancels(self):
        self.assertAlmostEqual(eq.copy_ripple(100e-9, 1e-9, 100e-9, 1e-9, 0, 0, 0.0), 0.0, places=20)
        # the gds of the copy above the replica's is left
        self.assertAlmostEqual(eq.copy_ripple(100e-9, 2e-9, 100e-9, 1e-9, 0, 0, 0.0), 1e-9, places=18)
        # a copy of twice the replica doubles its residual
        self.assertAlmostEqual(eq.copy_ripple(200e-9, 2e-9, 100e-9, 1e-9, 0, 0, 1e-9), 2e-9, places=18)

    def test_psrr(self):
        self.assertAlmostEqual(eq.psrr_db(0.01), 40.0)
        self.assertAlmostEqual(eq.psrr_db(-0.001j), 60.0)


# ------------------------------------------------------------------------------
# Bias, offset and noise
# ------------------------------------------------------------------------------

class BiasTest(unittest.TestCase):

    def test_bulk_shift(self):
        # 43.5 pA through 7.375 Mohm
        self.assertAlmostEqual(eq.bulk_shift(43.5e-12, [14.75e6, 14.75e6]), 0.3208e-3, places=7)

    def test_saturation_margin(self):
        self.assertAlmostEqual(eq.saturation_margin(0.2, 27.0), 0.2 - 4 * 0.0258649, places=6)
        self.assertLess(eq.saturation_margin(0.1, 27.0), 0.0)

    def test_systematic_offset(self):
        # 10 pA more in side A: side B's bulk falls by 10 pA/80 nS, X by twice that
        self.assertAlmostEqual(eq.systematic_offset(5.5e-9, 5.49e-9, 80e-9, 1.0, 0.5), -0.25e-3, places=9)
        self.assertAlmostEqual(eq.systematic_offset(5.49e-9, 5.5e-9, 80e-9, 1.0, 0.5), 0.25e-3, places=9)

    def test_pelgrom(self):
        self.assertAlmostEqual(eq.pelgrom_sigma(10.89e-3, 50, 20), 0.3444e-3, places=7)
        self.assertAlmostEqual(eq.pair_sigma(3.0, 4.0), 5.0)

    def test_offset_sigma(self):
        # (0.344 x 2.9/0.5)^2 + (0.273 x 325/80/0.5)^2 = 1.9952^2 + 2.2181^2
        sigma = eq.offset_sigma([(0.344e-3, 2.9)], [(0.273e-3, 325e-9)], 80e-9, 0.5)
        self.assertAlmostEqual(sigma, 2.9835e-3, places=6)

    def test_thermal_noise(self):
        # 4 x 2q x 5.5 nA/(80 nS)^2/0.25 = 4.406e-12 V^2/Hz
        self.assertAlmostEqual(eq.shot_noise(1e-9), 3.2044e-28, places=31)
        density = eq.thermal_noise_density([5.5e-9] * 4, 80e-9, 0.5)
        self.assertAlmostEqual(density / 4.406e-12, 1.0, places=3)
        self.assertAlmostEqual(math.sqrt(density), 2.099e-6, places=8)


if __name__ == "__main__":
    unittest.main()
