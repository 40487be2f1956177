"""Known-answer tests of the transient measurements in benches/measure.py."""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

STEP = 20e-9
BIT = 2e-6
EDGE = 50e-9


def level(t, start, amplitude):
    """Input differential of a 32-bit 1010 burst with 50 ns edges."""
    if t < start or t > start + 32 * BIT + EDGE:
        return 0.0
    position = t - start
    bit = min(int(position // BIT), 31)
    into = position - bit * BIT
    value = amplitude / 2 if bit % 2 == 0 else -amplitude / 2
    previous = 0.0 if bit == 0 else -value
    if into < EDGE:
        return previous + (value - previous) * into / EDGE
    if bit == 31 and position > 32 * BIT:
        return value * (1 - (position - 32 * BIT) / EDGE)
    return value


def output(t, start, high_share, swing=0.15, delay=100e-9, trailing=8e-6, sign=1):
    """A limited output: high for high_share of each period, then a trailing pulse."""
    end = start + 32 * BIT
    if start + delay <= t < end + delay:
        phase = ((t - start - delay) % (2 * BIT)) / (2 * BIT)
        return sign * (swing if phase < high_share else -swing)
    if end + delay <= t < end + delay + trailing:
        return sign * swing
    return 0.010 * math.sin(2 * math.pi * 50e3 * t)


def write_trace(folder, bursts, idle_current=30e-6, busy_current=34e-6, stop=560e-6,
                sign=1, swing=0.15):
    path = os.path.join(folder, "burst.txt")
    with open(path, "w") as handle:
        steps = int(stop / STEP)
        for k in range(steps + 1):
            t = k * STEP
            vin = sum(level(t, start, amplitude) for start, amplitude, _ in bursts)
            vout = 0.0
            active = False
            for start, amplitude, share in bursts:
                if start <= t < start + 32 * BIT + 20e-6:
                    vout = output(t, start, share, swing=swing, sign=sign)
                    active = True
            if not active:
                vout = output(t, -1.0, 0.5)
            supply = busy_current if any(s + BIT <= t for s, _, _ in bursts) else idle_current
            handle.write(f" {t:.9e} {vout:.6e} {t:.9e} {vin:.6e} {t:.9e} {supply:.6e}\n")
    return path


class BurstTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def figures(self, bursts, **options):
        return measure.burst_figures(write_trace(self.folder.name, bursts, **options))

    def test_half_duty_keeps_trailing_pulse_and_ripple_out(self):
        figures = self.figures([(300e-6, 0.04, 0.5), (464e-6, 0.4, 0.5)])
        self.assertAlmostEqual(figures["duty_small_pct"], 50.0, delta=0.5)
        self.assertAlmostEqual(figures["duty_large_pct"], 50.0, delta=0.5)
        self.assertEqual(figures["pulses_small"], 16)
        self.assertEqual(figures["pulses_large"], 16)
        self.assertEqual(figures["bits_small"], 32)
        self.assertEqual(figures["bit_errors"], 0)

    def test_forty_percent_is_forty(self):
        figures = self.figures([(300e-6, 0.04, 0.4), (464e-6, 0.4, 0.4)])
        self.assertAlmostEqual(figures["duty_small_pct"], 40.0, delta=0.5)
        self.assertAlmostEqual(figures["duty_large_pct"], 40.0, delta=0.5)

    def test_inverted_output_gives_errors_and_the_other_duty(self):
        figures = self.figures([(300e-6, 0.04, 0.4), (464e-6, 0.4, 0.4)], sign=-1)
        self.assertEqual(figures["bit_errors"], 64)
        self.assertAlmostEqual(figures["duty_small_pct"], 60.0, delta=1.0)

    def test_bursts_named_by_amplitude_in_either_order(self):
        first = self.figures([(300e-6, 0.04, 0.4), (464e-6, 0.4, 0.5)])
        second = self.figures([(300e-6, 0.4, 0.5), (464e-6, 0.04, 0.4)])
        for figures in (first, second):
            self.assertAlmostEqual(figures["duty_small_pct"], 40.0, delta=0.5)
            self.assertAlmostEqual(figures["duty_large_pct"], 50.0, delta=0.5)

    def test_weak_output_is_counted_as_errors(self):
        figures = self.figures([(300e-6, 0.04, 0.5), (464e-6, 0.4, 0.5)], swing=0.04)
        self.assertEqual(figures["bit_errors"], 64)

    def test_idle_current_comes_from_before_the_first_burst(self):
        figures = self.figures([(300e-6, 0.04, 0.5), (464e-6, 0.4, 0.5)],
                               idle_current=30e-6, busy_current=60e-6)
        self.assertAlmostEqual(figures["idd_ua"], 30.0, places=6)

    def test_one_burst_is_refused(self):
        with self.assertRaises(measure.MeasureError):
            self.figures([(300e-6, 0.04, 0.5)])

    def test_missing_file_is_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.burst_figures(os.path.join(self.folder.name, "absent.txt"))

    def test_garbled_line_is_refused(self):
        path = write_trace(self.folder.name, [(300e-6, 0.04, 0.5), (464e-6, 0.4, 0.5)])
        with open(path, "a") as handle:
            handle.write(" 5.6e-04 1.0e-01 5.6e-04 oops 5.6e-04 3.0e-05\n")
        with self.assertRaises(measure.MeasureError):
            measure.burst_figures(path)

    def test_command_prints_nothing_and_fails_on_a_missing_file(self):
        os.environ["SIGNOFF_DIR"] = self.folder.name
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = measure.main(["burst"])
        del os.environ["SIGNOFF_DIR"]
        self.assertNotEqual(code, 0)
        self.assertEqual(out.getvalue(), "")


def ramp_trace(folder, name, ramp, taus, finals=(0.093, 0.090), stop=None, delay=0.0):
    """Supply ramp of `ramp` seconds and tails that settle as 1 - exp(-t/tau)."""
    stop = stop or ramp + 200e-6
    path = os.path.join(folder, f"startup_{name}.txt")
    steps = 4000
    with open(path, "w") as handle:
        for k in range(steps + 1):
            t = stop * k / steps
            supply = 1.8 * min(1.0, t / ramp)
            fields = [t, supply]
            for tau, final in zip(taus, finals):
                begin = ramp + delay
                value = 0.0 if t < begin else final * (1 - math.exp(-(t - begin) / tau))
                fields += [t, value]
            handle.write(" ".join(f"{x:.9e}" for x in fields) + "\n")
    return path


class StartupTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_known_time_constant(self):
        ramp = 1e-6
        tau = 2e-6
        path = ramp_trace(self.folder.name, "fast", ramp, [tau, tau / 4])
        time, columns = measure.read_columns(path, 3)
        settle = measure.settle_time(time, columns[1:], measure.supply_ready(time, columns[0]))
        expected = ramp + tau * math.log(20) - 0.9 * ramp
        self.assertAlmostEqual(settle, expected, delta=0.02 * expected)

    def test_slower_tail_wins_in_either_order(self):
        for taus in ([1e-6, 4e-6], [4e-6, 1e-6]):
            path = ramp_trace(self.folder.name, "fast", 1e-6, taus)
            time, columns = measure.read_columns(path, 3)
            settle = measure.settle_time(time, columns[1:], measure.supply_ready(time, columns[0]))
            self.assertAlmostEqual(settle, 0.1e-6 + 4e-6 * math.log(20), delta=0.1e-6)

    def test_worse_ramp_is_reported(self):
        ramp_trace(self.folder.name, "fast", 1e-6, [1e-6, 1e-6])
        ramp_trace(self.folder.name, "slow", 1e-3, [3e-6, 1e-6], stop=1.1e-3)
        figures = measure.startup_figures([
            ("fast", os.path.join(self.folder.name, "startup_fast.txt")),
            ("slow", os.path.join(self.folder.name, "startup_slow.txt"))])
        self.assertGreater(figures["settle_slow_us"], figures["settle_fast_us"])
        self.assertEqual(figures["settle_us"], figures["settle_slow_us"])

    def test_dead_tail_is_refused(self):
        path = ramp_trace(self.folder.name, "fast", 1e-6, [1e-6, 1e-6], finals=(0.093, 0.0))
        time, columns = measure.read_columns(path, 3)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, columns[1:], measure.supply_ready(time, columns[0]))

    def test_unsettled_tail_is_refused(self):
        path = ramp_trace(self.folder.name, "fast", 1e-6, [1e-6, 1e-6], delay=200e-6)
        time, columns = measure.read_columns(path, 3)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, columns[1:], measure.supply_ready(time, columns[0]))


def power_trace(folder, offset=0.15, tau=10e-6, rise=200e-6, stop=350e-6, final=0.004,
                drop_tau=3e-6, rises=1):
    """en low from t = 0 and high from `rise`; the output jumps to `offset`
    at the rise and decays to `final` with `tau`, and the tails' load drops
    settle with `drop_tau`."""
    path = os.path.join(folder, "power.txt")
    steps = 7000
    with open(path, "w") as handle:
        for k in range(steps + 1):
            t = stop * k / steps
            supply = 1.8 * min(1.0, t / 10e-6)
            enable = supply * min(1.0, max(0.0, (t - rise) / EDGE))
            if rises == 2 and rise + 40e-6 < t < rise + 60e-6:
                enable = 0.0
            after = t - rise
            vout = 0.0 if after < 0 else final + (offset - final) * math.exp(-after / tau)
            drops = [0.0 if after < 0 else level * (1 - math.exp(-after / drop_tau))
                     for level in (0.093, 0.090, 0.088)]
            fields = [vout, enable, supply] + drops
            handle.write("".join(f" {t:.9e} {value:.6e}" for value in fields) + "\n")
    return path


class PowerTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def power(self, **options):
        return measure.power_figures(power_trace(self.folder.name, **options))

    def test_wake_of_a_known_decay(self):
        # 146 mV above the final value falls to 25 mV after tau * ln(146 / 25)
        figures = self.power()
        self.assertAlmostEqual(figures["wake_us"], 10 * math.log(146 / 25), delta=0.1)
        self.assertAlmostEqual(figures["final_mv"], 4.0, delta=0.01)

    def test_either_sign_of_offset(self):
        low = self.power(offset=-0.146, final=0.0)["wake_us"]
        high = self.power(offset=0.146, final=0.0)["wake_us"]
        self.assertAlmostEqual(low, high, delta=0.05)
        self.assertAlmostEqual(high, 10 * math.log(146 / 25), delta=0.1)

    def test_slower_decay_is_later(self):
        self.assertAlmostEqual(self.power(tau=20e-6)["wake_us"], 20 * math.log(146 / 25), delta=0.2)

    def test_an_output_that_never_leaves_the_band_wakes_at_once(self):
        self.assertEqual(self.power(offset=0.01)["wake_us"], 0.0)

    def test_start_up_from_the_rise_of_en(self):
        # each drop reaches 95 % after drop_tau * ln 20
        figures = self.power(drop_tau=4e-6)
        self.assertAlmostEqual(figures["en_settle_us"], 4 * math.log(20), delta=0.1)

    def test_an_output_still_moving_gives_no_figure(self):
        with self.assertRaises(measure.MeasureError):
            self.power(tau=60e-6)

    def test_en_dropping_again_is_refused(self):
        with self.assertRaises(measure.MeasureError):
            self.power(rises=2)

    def test_garbled_and_missing_traces_are_refused(self):
        path = power_trace(self.folder.name)
        with open(path, "a") as handle:
            handle.write(" 3.6e-04 1.0e-01 3.6e-04 2.0e-02\n")
        with self.assertRaises(measure.MeasureError):
            measure.power_figures(path)
        os.remove(path)
        with self.assertRaises(measure.MeasureError):
            measure.power_figures(path)


TOGGLE_START = 20e-6
TOGGLE_STOP = 620e-6


def toggle_trace(folder, wakes=(5, 0), drops=(300e-6, 470e-6), offs=(20e-6, 50e-9), sign=1,
                 swing=0.17, lucky=(), running=2):
    """A 1010 burst from 20 to 620 us and en dropped twice; after each rise
    the output is inverted for `wakes` half-bits and then follows the burst,
    except for the half-bits listed in `lucky`, which are right anyway. The
    output is zero while en is low."""
    path = os.path.join(folder, "toggle.txt")
    steps = 25600
    rises = [drop + off for drop, off in zip(drops, offs)]
    with open(path, "w") as handle:
        for k in range(steps + 1):
            t = 640e-6 * k / steps
            supply = 1.8 * min(1.0, t / 10e-6)
            low = any(drop <= t < rise for drop, rise in zip(drops, rises))
            enable = 0.0 if low else supply
            vin = 0.0
            vout = 0.0
            if TOGGLE_START <= t <= TOGGLE_STOP:
                position = t - TOGGLE_START
                bit = int(position // BIT)
                polarity = 1 if bit % 2 == 0 else -1
                into = position - bit * BIT
                if into < EDGE:
                    previous = 0.0 if bit == 0 else -polarity
                    vin = 0.02 * (previous + (polarity - previous) * into / EDGE)
                else:
                    vin = 0.02 * polarity
                if position > TOGGLE_STOP - TOGGLE_START - EDGE:
                    vin = 0.0
                since = [bit - first_bit(rise) for rise in [0.0] + rises if t >= rise]
                needed = ([running] + list(wakes))[len(since) - 1]
                settled = since[-1] >= needed or bit in lucky
                vout = 0.0 if low else sign * (swing if settled else -swing) * polarity
            handle.write(f" {t:.9e} {vout:.6e} {t:.9e} {vin:.6e} {t:.9e} {enable:.6e}"
                         f" {t:.9e} {supply:.6e}\n")
    return path


def first_bit(rise):
    """Index of the first half-bit whose centre lies after `rise`."""
    return max(0, math.ceil((rise - TOGGLE_START) / BIT - 0.5))


def first_centre_after(rise, half_bits):
    return TOGGLE_START + (first_bit(rise) + half_bits + 0.5) * BIT


class ToggleTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def toggle(self, **options):
        return measure.toggle_figures(toggle_trace(self.folder.name, **options))

    def test_wake_is_the_centre_of_the_first_right_half_bit(self):
        figures = self.toggle(wakes=(5, 0))
        self.assertAlmostEqual(figures["wake1_us"], (first_centre_after(320e-6, 5) - 320e-6) * 1e6,
                               delta=0.05)
        self.assertAlmostEqual(figures["wake2_us"],
                               (first_centre_after(470.05e-6, 0) - 470.05e-6) * 1e6, delta=0.05)
        self.assertAlmostEqual(figures["off1_us"], 20.0, delta=0.05)
        self.assertAlmostEqual(figures["off2_us"], 0.05, delta=0.03)

    def test_worse_drop_wins_in_either_order(self):
        for wakes in ((3, 12), (12, 3)):
            figures = self.toggle(wakes=wakes)
            self.assertEqual(figures["toggle_wake_us"], max(figures["wake1_us"], figures["wake2_us"]))
            self.assertGreater(figures["toggle_wake_us"], 24.0)

    def test_right_half_bit_inside_the_settling_does_not_count(self):
        lucky = [first_bit(320e-6) + 2]
        figures = self.toggle(wakes=(5, 0), lucky=lucky)
        self.assertAlmostEqual(figures["wake1_us"], (first_centre_after(320e-6, 5) - 320e-6) * 1e6,
                               delta=0.05)

    def test_slow_wake_is_measured_not_missed(self):
        figures = self.toggle(wakes=(0, 55))
        self.assertAlmostEqual(figures["wake2_us"],
                               (first_centre_after(470.05e-6, 55) - 470.05e-6) * 1e6, delta=0.05)

    def test_wake_too_late_to_show_gives_no_figure(self):
        with self.assertRaises(measure.MeasureError):
            self.toggle(wakes=(70, 0))

    def test_inverted_or_weak_output_gives_no_figure(self):
        with self.assertRaises(measure.MeasureError):
            self.toggle(sign=-1)
        with self.assertRaises(measure.MeasureError):
            self.toggle(swing=0.04)

    def test_a_macro_that_never_ran_is_refused(self):
        with self.assertRaises(measure.MeasureError):
            self.toggle(running=200)

    def test_one_drop_only_is_refused(self):
        with self.assertRaises(measure.MeasureError):
            self.toggle(drops=(300e-6, 700e-6))

    def test_garbled_and_missing_traces_are_refused(self):
        path = toggle_trace(self.folder.name)
        with open(path, "a") as handle:
            handle.write(" 6.5e-04 1.0e-01 6.5e-04 2.0e-02\n")
        with self.assertRaises(measure.MeasureError):
            measure.toggle_figures(path)
        os.remove(path)
        with self.assertRaises(measure.MeasureError):
            measure.toggle_figures(path)


def three_pole_loop(folder, gain, pole, extra=None, name="loop_stage1.txt", start=100e3):
    """T = gain / (1 + jf/pole)^3, with an optional fourth pole."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        points = 400
        for k in range(points + 1):
            f = start * (1e9 / start) ** (k / points)
            loop = gain / (1 + 1j * f / pole) ** 3
            if extra:
                loop /= 1 + 1j * f / extra
            handle.write(f" {f:.10e} {loop.real:.10e} {loop.imag:.10e}\n")
    return path


class LoopTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_three_equal_poles(self):
        path = three_pole_loop(self.folder.name, 1.4, 4e6)
        gain, phase_margin, gain_margin = measure.margins(*measure.read_loop(path), 300e3)
        crossing = math.sqrt(1.4 ** (2 / 3) - 1)
        self.assertAlmostEqual(gain, ((1.4 / (1 + 1j * 300e3 / 4e6) ** 3).real), delta=0.01)
        self.assertAlmostEqual(phase_margin, 180 - 3 * math.degrees(math.atan(crossing)), delta=0.3)
        self.assertAlmostEqual(gain_margin, 20 * math.log10(8 / 1.4), delta=0.05)

    def test_positive_loop_has_no_margin(self):
        path = three_pole_loop(self.folder.name, -1.4, 4e6)
        gain, phase_margin, gain_margin = measure.margins(*measure.read_loop(path), 300e3)
        self.assertLess(gain, -1.3)
        self.assertLess(phase_margin, 0)
        self.assertLess(gain_margin, 0)

    def test_fourth_pole_lowers_both_margins(self):
        clean = measure.margins(*measure.read_loop(three_pole_loop(self.folder.name, 1.4, 4e6)), 300e3)
        slower = measure.margins(*measure.read_loop(
            three_pole_loop(self.folder.name, 1.4, 4e6, extra=10e6)), 300e3)
        self.assertLess(slower[1], clean[1] - 5)
        self.assertLess(slower[2], clean[2] - 1)

    def test_loop_below_unity_is_refused(self):
        path = three_pole_loop(self.folder.name, 0.8, 4e6)
        with self.assertRaises(measure.MeasureError):
            measure.margins(*measure.read_loop(path), 300e3)

    def test_two_poles_give_no_gain_margin(self):
        path = os.path.join(self.folder.name, "two_poles.txt")
        with open(path, "w") as handle:
            for k in range(401):
                f = 100e3 * 1e4 ** (k / 400)
                loop = 3 / (1 + 1j * f / 2e6) ** 2
                handle.write(f" {f:.10e} {loop.real:.10e} {loop.imag:.10e}\n")
        gain, phase_margin, gain_margin = measure.margins(*measure.read_loop(path), 300e3)
        crossing = math.sqrt(3 - 1)
        self.assertAlmostEqual(phase_margin, 180 - 2 * math.degrees(math.atan(crossing)), delta=0.3)
        self.assertIsNone(gain_margin)

    def test_missing_gain_margin_leaves_only_that_figure_out(self):
        three_pole_loop(self.folder.name, 1.4, 4e6, name="loop_stage1.txt")
        three_pole_loop(self.folder.name, 1.4, 8e6, name="loop_stage2.txt")
        with open(os.path.join(self.folder.name, "loop_offset.txt"), "w") as handle:
            for k in range(401):
                f = 10 * 1e7 ** (k / 400)
                loop = 18 / (1 + 1j * f / 1.7e3)
                handle.write(f" {f:.10e} {loop.real:.10e} {loop.imag:.10e}\n")
        with redirect_stderr(io.StringIO()) as errors:
            figures = measure.loop_figures(self.folder.name)
        self.assertNotIn("dcoc_gm_db", figures)
        self.assertIn("dcoc", errors.getvalue())
        self.assertAlmostEqual(figures["dcoc_pm_deg"], 90 + math.degrees(math.atan(1 / math.sqrt(18 ** 2 - 1))), delta=0.5)
        self.assertGreater(figures["stage1_gm_db"], 14)

    def test_every_loop_file_is_needed(self):
        three_pole_loop(self.folder.name, 1.4, 4e6, name="loop_stage1.txt")
        three_pole_loop(self.folder.name, 1.4, 8e6, name="loop_stage2.txt")
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(self.folder.name)
        three_pole_loop(self.folder.name, 18, 1.7e3, name="loop_offset.txt", start=10)
        figures = measure.loop_figures(self.folder.name)
        self.assertGreater(figures["stage2_gm_db"], 14)
        self.assertAlmostEqual(figures["dcoc_loop_gain"], 18, delta=0.01)

    def test_garbled_loop_is_refused(self):
        path = three_pole_loop(self.folder.name, 1.4, 4e6)
        with open(path, "a") as handle:
            handle.write(" 2e9 0.1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_loop(path)


if __name__ == "__main__":
    unittest.main()
