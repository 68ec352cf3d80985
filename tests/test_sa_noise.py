import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))

import sa_noise  # noqa: E402

KT_300 = 1.380649e-23 * 300.15
WINDOW = 150e-12
DECK = {"window_ps": 150.0, "fall_mv": 300.0, "temp_c": 27.0, "gm_us": 300.0, "drain_ff": 30.0}


def grid(start=1.0, stop=1e13, points=50):
    return np.logspace(math.log10(start), math.log10(stop), int(round(points * math.log10(stop / start))) + 1)


def log_text(figures=DECK, extra=""):
    lines = ["Note: No compatibility mode selected!", "sae_at              =  9.6e-10"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n" + extra


def write_spectrum(folder, frequency, density):
    path = Path(folder) / sa_noise.SPECTRUM
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))
    return path


class WindowNoiseTest(unittest.TestCase):
    def test_white_density_over_half_the_inverse_window(self):
        frequency = grid()
        density = np.full_like(frequency, 10e-9)
        expected = 10e-9 * math.sqrt(1 / (2 * WINDOW))
        self.assertAlmostEqual(sa_noise.window_noise(frequency, density, WINDOW) / expected, 1.0, delta=0.005)

    def test_longer_window_keeps_less(self):
        frequency = grid()
        density = np.full_like(frequency, 10e-9)
        ratio = sa_noise.window_noise(frequency, density, 2 * WINDOW) / sa_noise.window_noise(frequency, density, WINDOW)
        self.assertAlmostEqual(ratio, math.sqrt(0.5), delta=0.005)

    def test_flicker_below_the_window_counts_in_full(self):
        # K / f from 1 Hz to 1 MHz, far below 1 / T, integrates to K ln(1e6)
        frequency = grid(1.0, 1e6)
        density = np.sqrt(1e-10 / frequency)
        expected = math.sqrt(1e-10 * math.log(1e6))
        self.assertAlmostEqual(sa_noise.window_noise(frequency, density, WINDOW) / expected, 1.0, delta=0.005)


class DensityTest(unittest.TestCase):
    def test_spot_density_of_a_power_law(self):
        frequency = grid(1.0, 1e11, 10)
        density = 1e-6 / np.sqrt(frequency)
        self.assertAlmostEqual(sa_noise.spot_density(frequency, density, 1e8) / 1e-10, 1.0, places=9)

    def test_spot_outside_the_spectrum_fails(self):
        frequency = grid(1.0, 1e6, 10)
        with self.assertRaises(sa_noise.NoiseError):
            sa_noise.spot_density(frequency, np.full_like(frequency, 1e-8), 1e8)


class KtcTest(unittest.TestCase):
    def test_two_lines_of_35_ff_at_27_c(self):
        self.assertAlmostEqual(sa_noise.ktc(27.0, 35e-15) * 1e6, 486.6, delta=0.1)

    def test_temperature_and_capacitance(self):
        self.assertAlmostEqual(sa_noise.ktc(85.0, 35e-15) / sa_noise.ktc(-20.0, 35e-15),
                               math.sqrt(358.15 / 253.15), places=9)
        self.assertAlmostEqual(sa_noise.ktc(27.0, 15e-15) / sa_noise.ktc(27.0, 60e-15), 2.0, places=9)


class EstimateTest(unittest.TestCase):
    def test_known_figures(self):
        frequency = grid()
        density = np.full_like(frequency, 10e-9)
        result = sa_noise.estimate(DECK, frequency, density)
        gain = 300e-6 * WINDOW / 30e-15
        preamplifier = 10e-9 * math.sqrt(1 / (2 * WINDOW))
        drain = math.sqrt(2 * KT_300 / 30e-15) / gain
        line = math.sqrt(2 * KT_300 / 35e-15)
        self.assertAlmostEqual(result["integration_gain"], 1.5, places=9)
        self.assertAlmostEqual(result["density_nv"], 10.0, places=6)
        self.assertAlmostEqual(result["noise_white_uv"], preamplifier * 1e6, places=6)
        self.assertAlmostEqual(result["noise_uv"] / (preamplifier * 1e6), 1.0, delta=0.005)
        self.assertAlmostEqual(result["drain_ktc_uv"], drain * 1e6, places=6)
        self.assertAlmostEqual(result["line_ktc_uv"], line * 1e6, places=6)
        total = math.sqrt(result["noise_uv"] ** 2 + (drain * 1e6) ** 2 + (line * 1e6) ** 2)
        self.assertAlmostEqual(result["total_noise_uv"], total, places=6)

    def test_non_positive_inputs_fail(self):
        frequency = grid()
        density = np.full_like(frequency, 10e-9)
        for name in ("window_ps", "drain_ff", "gm_us"):
            with self.subTest(name=name), self.assertRaises(sa_noise.NoiseError):
                sa_noise.estimate({**DECK, name: -1.0}, frequency, density)


class DeckFiguresTest(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(sa_noise.deck_figures(log_text()), DECK)

    def test_missing_figure_fails(self):
        figures = dict(DECK)
        del figures["drain_ff"]
        with self.assertRaises(sa_noise.NoiseError):
            sa_noise.deck_figures(log_text(figures))

    def test_garbled_or_repeated_figure_fails(self):
        without = {name: dict((key, value) for key, value in DECK.items() if key != name) for name in DECK}
        for text in (log_text(without["gm_us"], "gm_us = 3.0e+02x\n"), log_text(without["drain_ff"], "drain_ff = nan\n"),
                     log_text(DECK, "window_ps = 1.5e+02\n")):
            with self.subTest(text=text.splitlines()[-1]), self.assertRaises(sa_noise.NoiseError):
                sa_noise.deck_figures(text)

    def test_ngspice_error_fails(self):
        with self.assertRaises(sa_noise.NoiseError):
            sa_noise.deck_figures(log_text(DECK, "Error: fire is high in the held operating point\n"))


class SpectrumTest(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            frequency = grid(1.0, 1e11, 5)
            path = write_spectrum(folder, frequency, np.full_like(frequency, 2e-8))
            read_frequency, read_density = sa_noise.read_spectrum(path)
        np.testing.assert_allclose(read_frequency, frequency, rtol=1e-9)
        np.testing.assert_allclose(read_density, 2e-8, rtol=1e-9)

    def test_missing_garbled_or_disordered_spectrum_fails(self):
        frequency = grid(1.0, 1e11, 5)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(sa_noise.NoiseError):
                sa_noise.read_spectrum(Path(folder) / "absent.txt")
            path = write_spectrum(folder, frequency, np.full_like(frequency, 2e-8))
            path.write_text(path.read_text().replace("2.0000000000e-08", "x", 1))
            with self.assertRaises(sa_noise.NoiseError):
                sa_noise.read_spectrum(path)
            write_spectrum(folder, frequency[::-1], np.full_like(frequency, 2e-8))
            with self.assertRaises(sa_noise.NoiseError):
                sa_noise.read_spectrum(path)
            write_spectrum(folder, frequency[:5], np.full(5, 2e-8))
            with self.assertRaises(sa_noise.NoiseError):
                sa_noise.read_spectrum(path)


class RunTest(unittest.TestCase):
    def test_deck_text_puts_the_header_before_the_sparse_option(self):
        text = sa_noise.deck_text("/run/header.spice", "/run/cells.spice")
        lines = text.splitlines()
        self.assertEqual(lines[0], sa_noise.DECK.read_text().splitlines()[0])
        self.assertLess(lines.index(".include /run/header.spice"), lines.index(".include /run/cells.spice"))
        self.assertLess(lines.index(".include /run/cells.spice"), next(
            index for index, line in enumerate(lines) if line.startswith(".option sparse")))
        self.assertIn(".include sense_path.spice", lines)

    def fake_ngspice(self, folder, status=0, figures=True):
        """A stand-in for ngspice that prints the deck's figures and writes a white spectrum."""
        spectrum = "".join(f"{f:.10e} 1e-08\\n" for f in grid(1.0, 1e11, 5))
        script = Path(folder) / "fake_ngspice"
        body = f"printf '{spectrum}' > {sa_noise.SPECTRUM}\n"
        if figures:
            body += "".join(f"echo '{name} = {value}'\n" for name, value in DECK.items())
        script.write_text(f"#!/bin/sh\n{body}exit {status}\n")
        script.chmod(0o755)
        return str(script)

    def test_run_returns_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            result = sa_noise.run(Path(folder) / "noise", "/run/header.spice", "/run/cells.spice",
                                  ngspice=self.fake_ngspice(folder))
            self.assertTrue((Path(folder) / "noise" / "sense_path.spice").is_file())
        self.assertEqual(result["window_ps"], 150.0)
        self.assertAlmostEqual(result["density_nv"], 10.0, places=6)
        self.assertIn("total_noise_uv", result)

    def test_failed_or_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for ngspice in (self.fake_ngspice(folder, status=1), self.fake_ngspice(folder, figures=False),
                            str(Path(folder) / "absent")):
                with self.subTest(ngspice=ngspice), self.assertRaises(sa_noise.NoiseError):
                    sa_noise.run(Path(folder) / "noise", "/run/header.spice", "/run/cells.spice", ngspice=ngspice)

    def test_post_script_prints_the_estimate(self):
        with tempfile.TemporaryDirectory() as folder:
            frequency = grid(1.0, 1e11, 5)
            write_spectrum(folder, frequency, np.full_like(frequency, 1e-8))
            (Path(folder) / "run.log").write_text(log_text())
            env = dict(os.environ, SIGNOFF_DIR=folder)
            done = subprocess.run([sys.executable, str(BENCH / "sa_noise.py")], env=env, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("total_noise_uv = ", done.stdout)
            self.assertNotIn("window_ps", done.stdout)
            (Path(folder) / sa_noise.SPECTRUM).unlink()
            done = subprocess.run([sys.executable, str(BENCH / "sa_noise.py")], env=env, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("total_noise_uv", done.stdout)


if __name__ == "__main__":
    unittest.main()
