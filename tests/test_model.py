# Real-number model tests

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import equations  # noqa: E402
import spectrum  # noqa: E402

MODEL = os.path.join(ROOT, "build", "model", "gavra_model")
CASES = os.path.join(ROOT, "tests", "cases", "model")
STIMULUS = os.path.join(CASES, "stimulus_10m.txt")
STIMULUS_DC = os.path.join(CASES, "stimulus_dc.txt")

# the model samples at the nominal instant
MODEL_WINDOW_S = (-0.25e-9, 0.25e-9)


def read_stimulus(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, value = line.split()
            values[name] = float(value)
    return values


def run_model(params, *overrides, stimulus=STIMULUS, trace=False):
    """Run the model on a stimulus, return its exit status, output and codes, and the trace if asked."""
    if not os.path.isfile(MODEL):
        raise AssertionError(f"{MODEL} is missing (make model)")
    with tempfile.TemporaryDirectory() as folder:
        codes_path = os.path.join(folder, "codes.txt")
        trace_path = os.path.join(folder, "trace.txt")
        command = [MODEL, f"+params={os.path.join(CASES, params)}", f"+stimulus={stimulus}",
                   f"+codes={codes_path}", *overrides]
        if trace:
            command.append(f"+trace={trace_path}")
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=120)
        codes = np.loadtxt(codes_path, dtype=int) if os.path.exists(codes_path) else None
        if not trace:
            return result.returncode, result.stdout, codes
        lines = None
        if os.path.exists(trace_path):
            with open(trace_path) as handle:
                lines = handle.read().splitlines()
    return result.returncode, result.stdout, codes, lines


def expected_phase_deg(stimulus):
    """Phase of the input at the first sample, as a cosine."""
    return spectrum.wrap_degrees(np.degrees(2 * np.pi * stimulus["fin_hz"] * stimulus["first_sample_s"])
                                 + stimulus["phase_deg"] - 90.0)


def ideal_codes(stimulus, ref_span_v=1.2):
    """Ideal 8-bit codes of the input at MDAC1's sampling instants."""
    instants = stimulus["first_sample_s"] + np.arange(int(stimulus["samples"])) * stimulus["period_s"]
    x = stimulus["amplitude_v"] / ref_span_v * np.sin(2 * np.pi * stimulus["fin_hz"] * instants
                                                     + np.radians(stimulus["phase_deg"]))
    return np.clip(np.floor(128 * (x + 1)), 0, 255).astype(int)


class ModelRecord(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.stimulus = read_stimulus(STIMULUS)
        status, output, cls.ideal = run_model("ideal.params")
        if status != 0:
            raise AssertionError(f"ideal model run failed:\n{output}")

    def sndr(self, codes, tolerance_db=1.0):
        return spectrum.analyse(codes, int(self.stimulus["signal_bin"]), int(self.stimulus["samples"]),
                                -0.5, expected_phase_deg(self.stimulus), self.stimulus["fs_hz"], MODEL_WINDOW_S,
                                tolerance_db=tolerance_db)

    def test_ideal_parameters_give_ideal_sndr(self):
        result = self.sndr(self.ideal)
        print(f"ideal parameters: sndr_db = {result['sndr_db']:.3f}")
        self.assertGreaterEqual(result["sndr_db"], 49.4)
        self.assertLessEqual(result["sndr_db"], 49.9)

    def test_ideal_codes_belong_to_their_sampling_instants(self):
        mismatched = np.flatnonzero(self.ideal != ideal_codes(self.stimulus))
        print(f"ideal parameters: {mismatched.size} of {self.ideal.size} codes off the ideal quantizer")
        self.assertEqual(mismatched.size, 0)

    def test_flash1_threshold_moved_by_an_eighth_is_corrected(self):
        status, output, codes = run_model("flash1_moved.params")
        self.assertEqual(status, 0, output)
        changed = np.flatnonzero(codes != self.ideal)
        print(f"FLASH1 thresholds 2 and 4 moved by 150 mV: {changed.size} codes changed")
        self.assertEqual(changed.size, 0)

    def test_gain_of_two_is_caught(self):
        status, output, codes = run_model("mdac1_gain2.params")
        self.assertEqual(status, 0, output)
        ideal = self.sndr(self.ideal)["sndr_db"]
        halved = self.sndr(codes, tolerance_db=20.0)["sndr_db"]
        print(f"MDAC1 gain 2: sndr_db = {halved:.3f} against {ideal:.3f}")
        self.assertLess(halved, ideal - 15.0)

    def test_overrides_set_record_and_bin(self):
        status, output, codes = run_model("ideal.params", "+samples=4096", "+bin=1001")
        self.assertEqual(status, 0, output)
        self.assertEqual(codes.size, 4096)
        stimulus = dict(self.stimulus, samples=4096, signal_bin=1001, fin_hz=1001 * self.stimulus["fs_hz"] / 4096)
        result = spectrum.analyse(codes, 1001, 4096, -0.5, expected_phase_deg(stimulus), stimulus["fs_hz"],
                                  MODEL_WINDOW_S)
        print(f"4096 points at bin 1001: sndr_db = {result['sndr_db']:.3f}")
        self.assertGreater(result["sndr_db"], 49.0)


# trace lines of the amplifier carry its start value and target as well
AMP_EVENTS = ("mdac2_sample", "flash2", "flash3")

# Every traced value must meet the equations within 1 uV, far under the 4.7 mV
# LSB and far over the rounding of the trace's 16 digits.
TOLERANCE_V = 1e-6
TIME_TOLERANCE_S = 1e-13


def event_offsets(stimulus, params):
    """Each traced event's time after q1e's falling edge in the cycle of its sample."""
    period, early = stimulus["period_s"], stimulus["early_s"]
    return {"mdac1_sample": params["sample_delay_s"], "flash1": early, "mdac2_sample": period / 2,
            "flash2": period / 2 + early, "flash3": 0.0}


def read_trace(lines, stimulus, params):
    """Sort the trace into {event: {cycle: values}}, checking every line's time on the way."""
    offsets = event_offsets(stimulus, params)
    events = {name: {} for name in offsets}
    for line in lines:
        fields = line.split()
        name = fields[1] if len(fields) > 1 else None
        if name not in offsets or len(fields) != (5 if name in AMP_EVENTS else 3):
            raise AssertionError(f"unparsed trace line: {line}")
        time_s = float(fields[0])
        position = (time_s - stimulus["first_sample_s"] - offsets[name]) / stimulus["period_s"]
        cycle = round(position)
        if abs(position - cycle) * stimulus["period_s"] > TIME_TOLERANCE_S:
            raise AssertionError(f"{name} at {time_s:.6e} s is not at its edge")
        if cycle in events[name]:
            raise AssertionError(f"{name} traced twice in cycle {cycle}")
        events[name][cycle] = [float(field) for field in fields[2:]]
    return events


def compare(events, params, stimulus):
    """Largest difference of the traced values from the guide's equations, by quantity."""
    pulse = stimulus["period_s"] / 2 - stimulus["gap_s"] - 2 * stimulus["edge_s"]
    sample_at = stimulus["edge_s"] + pulse - stimulus["early_s"]
    release_at = stimulus["edge_s"] + pulse
    tau = {stage: equations.time_constant(params, stage) for stage in (1, 2)}
    slew = {stage: params[f"amp_slew_mdac{stage}_vps"] for stage in (1, 2)}
    flash1_th = equations.thresholds(params, "flash1", 7)
    flash2_th = equations.thresholds(params, "flash2", 7)
    errors = {}

    def note(quantity, traced, predicted):
        errors[quantity] = max(errors.get(quantity, 0.0), abs(traced - predicted))

    cycles = [cycle for cycle in sorted(events["mdac2_sample"])
              if cycle >= 0 and all(cycle in events[name] for name in ("mdac1_sample", "flash1", "flash2"))
              and cycle + 1 in events["flash3"]]
    for cycle in cycles:
        nominal = stimulus["first_sample_s"] + cycle * stimulus["period_s"]

        # check the input at MDAC1's sampling instant and at FLASH1's decision
        vin = events["mdac1_sample"][cycle][0]
        note("MDAC1 input", vin, equations.stimulus_input(stimulus, nominal + params["sample_delay_s"]))
        decided = events["flash1"][cycle][0]
        note("FLASH1 input", decided, equations.stimulus_input(stimulus, nominal + stimulus["early_s"]))

        # follow MDAC1's amplify phase
        sampled, start, target = events["mdac2_sample"][cycle]
        flash2_value, flash2_start, flash2_target = events["flash2"][cycle]
        settled = equations.charge_residue(params, 1, vin, equations.flash(decided, flash1_th), stimulus["vcm_v"])
        note("MDAC1 target", target, settled + params["mdac1_offset_v"])
        note("MDAC1 target", flash2_target, settled + params["mdac1_offset_v"])
        note("MDAC1 start", flash2_start, start)
        if cycle in events["flash3"]:
            _, previous_start, previous_target = events["flash3"][cycle]
            note("MDAC1 start", start, equations.amp_output(previous_start, previous_target, tau[2], slew[2],
                                                            release_at))
        note("MDAC2 sample", sampled, equations.amp_output(start, target, tau[1], slew[1], sample_at))
        note("FLASH2 input", flash2_value, equations.amp_output(start, target, tau[1], slew[1], release_at))

        # follow MDAC2's amplify phase, read by FLASH3 in the next cycle
        flash3_value, start, target = events["flash3"][cycle + 1]
        settled = equations.charge_residue(params, 2, sampled, equations.flash(flash2_value, flash2_th))
        note("MDAC2 target", target, settled + params["mdac2_offset_v"])
        note("MDAC2 start", start, flash2_value)
        note("FLASH3 input", flash3_value, equations.amp_output(start, target, tau[2], slew[2], sample_at))
    return errors, len(cycles)


def changed(params, **factors):
    """A copy of the parameters with some of them scaled."""
    copy = dict(params)
    for name, factor in factors.items():
        copy[name] *= factor
    return copy


class ModelTerms(unittest.TestCase):
    """Each term of the model against the guide's equations, with a value that makes it matter."""

    def check_terms(self, params_name, wrong, stimulus_path=STIMULUS):
        params = equations.read_params(os.path.join(CASES, params_name))
        stimulus = equations.read_stimulus(stimulus_path)
        status, output, _, lines = run_model(params_name, stimulus=stimulus_path, trace=True)
        self.assertEqual(status, 0, output)
        self.assertIsNotNone(lines, "the model wrote no trace")
        events = read_trace(lines, stimulus, params)
        errors, cycles = compare(events, params, stimulus)
        worst = max(errors, key=errors.get)
        print(f"{params_name}: {cycles} cycles, largest error {errors[worst]:.3g} V ({worst}), "
              f"tolerance {TOLERANCE_V:.3g} V")
        self.assertGreaterEqual(cycles, int(stimulus["samples"]))
        self.assertLessEqual(errors[worst], TOLERANCE_V)

        # show that each term taken wrong by a factor of 2 misses the tolerance
        for label, factors in wrong.items():
            wrong_errors, _ = compare(events, changed(params, **factors), stimulus)
            missed = max(wrong_errors, key=wrong_errors.get)
            print(f"{params_name}: {label} predicts {missed} off by {wrong_errors[missed]:.3g} V, "
                  f"{wrong_errors[missed] / TOLERANCE_V:.3g} times the tolerance")
            self.assertGreater(wrong_errors[missed], TOLERANCE_V, label)
        return params, stimulus, events

    def test_gain_of_40_db(self):
        params, _, _ = self.check_terms("gain_40db.params", {
            "gain doubled": {"amp_gain_mdac1": 2, "amp_gain_mdac2": 2},
            "MDAC1 gain doubled": {"amp_gain_mdac1": 2},
            "MDAC2 gain doubled": {"amp_gain_mdac2": 2}})
        self.assertEqual((params["amp_gain_mdac1"], params["amp_gain_mdac2"]), (100, 100))

    def test_settling_window_of_two_time_constants(self):
        params, stimulus, events = self.check_terms("settling_2tau.params", {
            "time constant doubled": {"amp_fc_mdac1_hz": 0.5, "amp_fc_mdac2_hz": 0.5},
            "MDAC1 time constant doubled": {"amp_fc_mdac1_hz": 0.5},
            "MDAC2 time constant doubled": {"amp_fc_mdac2_hz": 0.5}})

        # read 2 tau into each phase, on steps too small to slew
        pulse = stimulus["period_s"] / 2 - stimulus["gap_s"] - 2 * stimulus["edge_s"]
        sample_at = stimulus["edge_s"] + pulse - stimulus["early_s"]
        for stage in (1, 2):
            self.assertAlmostEqual(sample_at / equations.time_constant(params, stage), 2.0, places=6)
        slewing = [equations.slewing_time(start, target, equations.time_constant(params, stage),
                                          params[f"amp_slew_mdac{stage}_vps"])
                   for name, stage in (("mdac2_sample", 1), ("flash3", 2))
                   for _, start, target in events[name].values()]
        self.assertEqual(max(slewing), 0.0)

    def test_step_slews_for_half_the_window(self):
        params, stimulus, events = self.check_terms("slew_half.params", {
            "slew rate doubled": {"amp_slew_mdac1_vps": 2, "amp_slew_mdac2_vps": 2},
            "MDAC1 slew rate doubled": {"amp_slew_mdac1_vps": 2},
            "MDAC2 slew rate doubled": {"amp_slew_mdac2_vps": 2}}, stimulus_path=STIMULUS_DC)

        # slew for 40 % to 60 % of the phase up to MDAC2's sample and FLASH3
        pulse = stimulus["period_s"] / 2 - stimulus["gap_s"] - 2 * stimulus["edge_s"]
        sample_at = stimulus["edge_s"] + pulse - stimulus["early_s"]
        for name, stage in (("mdac2_sample", 1), ("flash3", 2)):
            shares = [equations.slewing_time(start, target, equations.time_constant(params, stage),
                                             params[f"amp_slew_mdac{stage}_vps"]) / sample_at
                      for cycle, (_, start, target) in events[name].items() if cycle >= 0]
            print(f"slew_half.params: MDAC{stage} slews for {min(shares):.3f} to {max(shares):.3f} "
                  f"of the window")
            self.assertGreaterEqual(min(shares), 0.4)
            self.assertLessEqual(max(shares), 0.6)

    def test_stage_offsets(self):
        self.check_terms("offsets.params", {
            "MDAC1 offset doubled": {"mdac1_offset_v": 2},
            "MDAC2 offset doubled": {"mdac2_offset_v": 2}})

    def test_sampling_delay(self):
        self.check_terms("sample_delay.params", {
            "delay doubled": {"sample_delay_s": 2},
            "delay halved": {"sample_delay_s": 0.5},
            "delay of the other sign": {"sample_delay_s": -1}})


class Equations(unittest.TestCase):
    """The Python equations against the guide's closed forms, so that they can judge the model."""

    def test_charge_residue_with_matched_capacitors(self):
        params = equations.read_params(os.path.join(CASES, "gain_40db.params"))
        span = params["ref_span_v"]
        total = 8 * params["mdac1_cs_p_1"] + params["mdac1_cf_p"] + params["amp_cin_f"]
        loop_gain = params["amp_gain_mdac1"] * params["mdac1_cf_p"] / total
        worst = 0.0
        for decided in range(8):
            code = [1] * decided + [0] * (7 - decided)
            for vin in np.linspace(-0.7, 0.7, 15):
                closed = (4 * vin - (decided - 3.5) * span) / (1 + 1 / loop_gain)
                for stage in (1, 2):
                    worst = max(worst, abs(equations.charge_residue(params, stage, vin, code) - closed))
        print(f"charge_residue against the matched-capacitor form: largest error {worst:.3g} V")
        self.assertLess(worst, 1e-12)

    def test_amp_output_slews_then_settles(self):
        v0, vo, tau, slew = -0.4, 0.5, 5e-9, 2e7
        slewing_s = equations.slewing_time(v0, vo, tau, slew)
        self.assertAlmostEqual(slewing_s, 0.9 / slew - tau, delta=1e-18)
        self.assertEqual(equations.amp_output(v0, vo, tau, slew, 0.0), v0)

        # meet the one-pole curve at the end of slewing, with the slew rate as its slope
        step = 1e-15
        before = equations.amp_output(v0, vo, tau, slew, slewing_s - step)
        after = equations.amp_output(v0, vo, tau, slew, slewing_s + step)
        self.assertAlmostEqual((after - before) / (2 * step), slew, delta=1e-3 * slew)
        self.assertAlmostEqual(equations.amp_output(v0, vo, tau, slew, slewing_s), vo - slew * tau, delta=1e-12)

        # settle a step too small to slew with one pole
        self.assertEqual(equations.slewing_time(0.0, 0.05, tau, slew), 0.0)
        self.assertAlmostEqual(equations.amp_output(0.0, 0.05, tau, slew, 2 * tau), 0.05 * (1 - np.exp(-2)),
                               delta=1e-15)

    def test_ideal_code_is_clamped(self):
        self.assertEqual([equations.ideal_code(x) for x in (-1.2, -1.0, -0.001, 0.0, 0.999, 1.2)],
                         [0, 0, 127, 128, 255, 255])


class BadParameters(unittest.TestCase):

    def check_refused(self, params, message):
        status, output, codes = run_model(params)
        print(f"{params}: exit {status}")
        self.assertNotEqual(status, 0)
        self.assertIn(message, output)
        self.assertIsNone(codes)

    def test_missing_name_fails(self):
        self.check_refused("missing_name.params", "lacks flash3_th_15")

    def test_unknown_name_fails(self):
        self.check_refused("unknown_name.params", "unknown name flash4_th_1")

    def test_unparsed_line_fails(self):
        self.check_refused("unparsed_line.params", "not a name and a number")


if __name__ == "__main__":
    unittest.main()
