import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "model", "noise_budget.py")
CASES = os.path.join(HERE, "cases")


def run(data_or_path, scratch):
    if isinstance(data_or_path, str):
        path = os.path.join(CASES, data_or_path)
    else:
        path = os.path.join(scratch, "input.json")
        with open(path, "w") as out:
            json.dump(data_or_path, out)
    table = os.path.join(scratch, "phase_noise.csv")
    result = subprocess.run([sys.executable, SCRIPT, path, "--table", table],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


class KnownAnswers(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.mkdtemp(prefix="noise_budget_")

    def test_reference_floor_through_ideal_low_pass(self):
        result, figures = run("noise_reference_ideal.json", self.scratch)
        self.assertEqual(result.returncode, 0, result.stderr)
        floor = 10 ** (-150 / 10)
        expected = math.sqrt(2 * floor * (1e6 - 1e4)) / (2 * math.pi * 150e6)
        self.assertAlmostEqual(figures["jitter_ps"] / (expected * 1e12), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["reference_fs"] / (expected * 1e15), 1.0, delta=0.01)

    def test_first_line_says_estimate(self):
        result, _ = run("noise_reference_ideal.json", self.scratch)
        self.assertTrue(result.stdout.startswith("estimate:"))
        self.assertIn("sensitivities and device noise", result.stdout.splitlines()[0])

    def test_vco_through_first_order_high_pass(self):
        result, figures = run("noise_vco_first_order.json", self.scratch)
        self.assertEqual(result.returncode, 0, result.stderr)
        # S(f) = a / f^2 through f^2 / (f^2 + B^2) integrates to a / B times an arctangent difference
        a, bandwidth = 20.0, 3e6
        variance = a / bandwidth * (math.atan(4e7 / bandwidth) - math.atan(1e4 / bandwidth))
        expected = math.sqrt(variance) / (2 * math.pi * 32 * 150e6)
        self.assertAlmostEqual(figures["vco_fs"] / (expected * 1e15), 1.0, delta=0.01)

    def test_pump_divider_and_output_points(self):
        result, figures = run("noise_unequal.json", self.scratch)
        self.assertEqual(result.returncode, 0, result.stderr)
        pump = math.sqrt(1e-24 * (2 * math.pi / 260e-6) ** 2 * (2e6 - 1e4)) / (2 * math.pi * 150e6)
        divider = math.sqrt(2 * 1e-24 * (2e6 - 1e4) / 150e6)
        output = math.sqrt(2 * 0.25e-24 * (4e7 - 1e4) / 2.4e9)
        self.assertAlmostEqual(figures["pump_fs"] / (pump * 1e15), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["dividers_fs"] / (divider * 1e15), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["output_fs"] / (output * 1e15), 1.0, delta=0.01)
        total = math.sqrt(pump ** 2 + divider ** 2 + output ** 2)
        self.assertAlmostEqual(figures["jitter_ps"] / (total * 1e12), 1.0, delta=0.01)

    def test_unequal_sources_in_both_orders(self):
        data = case("noise_unequal.json")
        _, forward = run(data, self.scratch)
        data["sources"].reverse()
        _, backward = run(data, self.scratch)
        self.assertGreater(forward["dividers_fs"], 4 * forward["pump_fs"])
        for name in ("jitter_ps", "pump_fs", "dividers_fs", "output_fs"):
            self.assertAlmostEqual(forward[name], backward[name], places=9)

    def test_pump_loop_bandwidth_and_shaping(self):
        result, figures = run("noise_pump_loop.json", self.scratch)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["loop_bandwidth_mhz"], 2.98, delta=0.05)
        # a flat floor seen through a peaking low-pass of about 3 MHz
        floor = math.sqrt(2 * 1e-15 * 2.98e6) / (2 * math.pi * 150e6) * 1e15
        self.assertGreater(figures["reference_fs"], floor)
        self.assertLess(figures["reference_fs"], 1.5 * floor)

    def test_overlap_weights_white_by_share_and_excess_by_its_square(self):
        result, figures = run("noise_overlap.json", self.scratch)
        self.assertEqual(result.returncode, 0, result.stderr)
        # through an ideal low-pass a pump current i becomes a timing density i / (icp fref)^2
        share, scale, low, high = 0.05, (1e-4 * 150e6) ** 2, 1e4, 1e6
        white = math.sqrt(share * 4e-21 * (high - low) / scale)
        # 1e-15 / f integrates to 1e-15 ln(high / low)
        excess = math.sqrt(share ** 2 * 1e-15 * math.log(high / low) / scale)
        expected = {
            "flat_fs": white,
            "flat_white_fs": white,
            "flicker_fs": excess,
            "flicker_excess_fs": excess,
            "mixed_white_fs": white,
            "mixed_excess_fs": excess,
            "mixed_fs": math.hypot(white, excess),
        }
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name] / (value * 1e15), 1.0, delta=0.01, msg=name)
        self.assertLess(figures["flat_excess_fs"], 1e-3)
        self.assertEqual(figures["flicker_white_fs"], 0.0)

    def test_overlap_parts_in_both_orders(self):
        data = case("noise_overlap.json")
        _, forward = run(data, self.scratch)
        data["sources"].reverse()
        _, backward = run(data, self.scratch)
        for name in ("jitter_ps", "mixed_fs", "mixed_white_fs", "mixed_excess_fs"):
            self.assertAlmostEqual(forward[name], backward[name], places=9)

    def test_table_has_every_source(self):
        result, _ = run("noise_unequal.json", self.scratch)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(self.scratch, "phase_noise.csv")) as handle:
            rows = [line for line in handle if not line.startswith("#")]
        self.assertEqual(rows[0].strip(), "f_hz,total,pump,dividers,output")
        self.assertGreater(len(rows), 20)


def kicked_crossings(amplitude, offset, drift):
    """Rising crossings of a 4.8 GHz oscillator whose phase moves by amplitude cos + offset per
    coulomb at each alternating 2 fC kick, with a slow quadratic drift and a disturbed cycle
    after every kick."""
    period = 1 / 4.8e9
    golden = (math.sqrt(5) - 1) / 2
    times = [20.3 * period + k * (6 + golden) * period for k in range(32)]
    charges = [2e-15 if k % 2 == 0 else -2e-15 for k in range(32)]
    # each kick lands at the phase that the drift and the earlier kicks have left
    sensitivity = []
    shift = 0.0
    for time, charge in zip(times, charges):
        phase = ((time - drift * (time / (240 * period)) ** 2 - shift) / period) % 1
        sensitivity.append(amplitude * math.cos(2 * math.pi * phase) + offset)
        shift -= sensitivity[-1] * charge * period / (2 * math.pi)
    crossings = []
    for j in range(240):
        t = j * period + drift * (j / 240) ** 2
        for time, charge, value in zip(times, charges, sensitivity):
            if time < j * period:
                t -= value * charge * period / (2 * math.pi)
            if 0 < j * period - time < 2.5 * period:
                t += 1e-13
        crossings.append(t)
    return {"crossings": crossings, "kick_time": times, "kick_charge": charges, "skip_cycles": 3}


class ImpulseSensitivity(unittest.TestCase):

    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import noise_budget
        self.budget = noise_budget

    def test_kicks_give_the_sensitivity_despite_drift(self):
        isf = kicked_crossings(2e12, 3e11, 2e-12)
        phase, sensitivity, period = self.budget.impulse_sensitivity(isf, "test")
        expected = [2e12 * math.cos(2 * math.pi * p) + 3e11 for p in phase]
        for value, target in zip(sensitivity, expected):
            self.assertAlmostEqual(value / 2e12, target / 2e12, delta=0.01)

    def test_white_noise_through_a_sinusoidal_isf(self):
        # Hajimiri and Lee: S(f) = mean(isf^2) i^2 / (2 pi f)^2 with mean(isf^2) = a^2 / 2
        isf = kicked_crossings(2e12, 0.0, 0.0)
        points = [m / 16 for m in range(16)]
        source = {"isf": isf, "tank_a2": 1e-23,
                  "frozen": {"phase": points, "white_a2": [4e-23] * 16}}
        grid = self.budget.frequency_grid(1e4, 4e7)
        density = self.budget.vco_phase_noise(source, grid, "test")
        expected = (2e12) ** 2 / 2 * (4e-23 + 1e-23) / (2 * math.pi * grid) ** 2
        for value, target in zip(density[::100], expected[::100]):
            self.assertAlmostEqual(value / target, 1.0, delta=0.02)

    def test_a_kick_outside_the_crossings_fails(self):
        isf = kicked_crossings(2e12, 0.0, 0.0)
        isf["kick_time"][-1] = 1e-6
        with self.assertRaises(self.budget.InputError):
            self.budget.impulse_sensitivity(isf, "test")


class BadInputs(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.mkdtemp(prefix="noise_budget_")

    def check_fails(self, data_or_path):
        result, figures = run(data_or_path, self.scratch)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("jitter_ps", figures)
        self.assertIn("noise_budget:", result.stderr)

    def test_missing_file(self):
        self.check_fails("noise_no_such_file.json")

    def test_garbled_json(self):
        self.check_fails("noise_garbled.json")

    def test_missing_loop(self):
        self.check_fails("noise_missing_loop.json")

    def test_table_short_of_band(self):
        self.check_fails("noise_short_table.json")

    def test_not_a_number(self):
        data = case("noise_reference_ideal.json")
        data["loop"]["fref"] = "150e6"
        self.check_fails(data)

    def test_overlap_part_missing_or_garbled(self):
        changes = [
            ("white_a2", None),
            ("excess_a2", None),
            ("overlap_share", None),
            ("white_a2", "4e-21"),
            ("white_a2", -1e-21),
            ("excess_a2", {"f": [1e3, 1e9], "value": [1e-18]}),
            ("excess_a2", {"f": [1e5, 1e9], "value": [1e-18, 1e-24]}),
            ("overlap_share", 0.0),
            ("overlap_share", 1.2),
            ("current_a2", {"f": [1e3, 1e9], "value": [1e-24, 1e-24]}),
        ]
        for key, value in changes:
            with self.subTest(key=key, value=value):
                data = case("noise_overlap.json")
                source = data["sources"][2]
                if value is None:
                    del source[key]
                else:
                    source[key] = value
                self.check_fails(data)

    def test_unknown_point(self):
        data = case("noise_unequal.json")
        data["sources"][0]["point"] = "detector"
        self.check_fails(data)


if __name__ == "__main__":
    unittest.main()
