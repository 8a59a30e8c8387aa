# Model equations in Python

import math
import numbers
import re

UNITS = 8
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
STIMULUS_NAMES = ["fs_hz", "period_s", "fin_hz", "amplitude_v", "phase_deg", "vcm_v", "first_sample_s",
                  "cycle_start_s", "samples", "signal_bin", "latency", "edge_s", "gap_s", "early_s"]


def parameter_names():
    """Every name of a params file, in the order of the model's guide."""
    names = ["ref_span_v", "vcm_v"]
    for stage in (1, 2):
        names += [f"amp_gain_mdac{stage}", f"amp_fc_mdac{stage}_hz", f"amp_slew_mdac{stage}_vps"]
    names += ["amp_cin_f", "mdac1_offset_v", "mdac2_offset_v", "sample_delay_s"]
    for stage in (1, 2):
        for unit in range(1, UNITS + 1):
            names += [f"mdac{stage}_cs_p_{unit}", f"mdac{stage}_cs_n_{unit}"]
        names += [f"mdac{stage}_cf_p", f"mdac{stage}_cf_n"]
    names += [f"flash1_th_{i}" for i in range(1, 8)]
    names += [f"flash2_th_{i}" for i in range(1, 8)]
    names += [f"flash3_th_{j}" for j in range(1, 16)]
    return names


def read_values(path, names=None):
    """Read 'name value' lines; with names, each must be given exactly once and no other."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2 or not NUMBER.fullmatch(fields[1]):
                raise ValueError(f"{path}:{number}: not a name and a number: {line.strip()}")
            name, text = fields
            value = float(text)
            if names is not None and name not in names:
                raise ValueError(f"{path}:{number}: unknown name {name}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            values[name] = value
    missing = [name for name in names or [] if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return values


def read_params(path):
    return read_values(path, parameter_names())


def read_stimulus(path):
    """Read a transistor run's stimulus, which may hold names beyond the model's."""
    values = read_values(path)
    missing = [name for name in STIMULUS_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return values


def code_bits(code, count=7):
    """Thermometer bits as a list, from a sequence or from an integer (bit k-1 for unit k)."""
    if isinstance(code, numbers.Integral):
        if not 0 <= code < 2 ** count:
            raise ValueError(f"code {code} does not fit in {count} bits")
        return [(code >> bit) & 1 for bit in range(count)]
    bits = [1 if bit else 0 for bit in code]
    if len(bits) != count:
        raise ValueError(f"expected {count} thermometer bits, got {len(bits)}")
    return bits


def charge_residue(params, stage, vin, code, vin_cm=None):
    """Settled differential output of MDAC1 or MDAC2, with finite gain and without the offset."""
    if stage not in (1, 2):
        raise ValueError(f"no MDAC{stage}")
    bits = code_bits(code)
    if vin_cm is None:
        vin_cm = params["vcm_v"]

    # sample with the summing node at VCM, voltages from VCM
    vcm = params["vcm_v"]
    span = params["ref_span_v"]
    vin_p = vin_cm - vcm + vin / 2
    vin_n = vin_cm - vcm - vin / 2

    # collect the charge and capacitance on each summing node
    charge_p = charge_n = 0.0
    total_p = params[f"mdac{stage}_cf_p"] + params["amp_cin_f"]
    total_n = params[f"mdac{stage}_cf_n"] + params["amp_cin_f"]
    for unit in range(1, UNITS + 1):
        cs_p = params[f"mdac{stage}_cs_p_{unit}"]
        cs_n = params[f"mdac{stage}_cs_n_{unit}"]
        dac_p = 0.0 if unit == UNITS else (span / 2 if bits[unit - 1] else -span / 2)
        charge_p += cs_p * (dac_p - vin_p)
        charge_n += cs_n * (-dac_p - vin_n)
        total_p += cs_p
        total_n += cs_n

    # close the loop with finite gain
    feedback = params[f"mdac{stage}_cf_p"] / (2 * total_p) + params[f"mdac{stage}_cf_n"] / (2 * total_n)
    return -(charge_p / total_p - charge_n / total_n) / (feedback + 1 / params[f"amp_gain_mdac{stage}"])


def time_constant(params, stage):
    return 1 / (2 * math.pi * params[f"amp_fc_mdac{stage}_hz"])


def slewing_time(v0, vo, tau, slew):
    """Time that a step from v0 toward vo spends slewing, zero for a step too small to slew."""
    return max((abs(vo - v0) - slew * tau) / slew, 0.0)


def amp_output(v0, vo, tau, slew, t):
    """Amplifier output t seconds into an amplify phase from v0 toward vo."""
    step = vo - v0
    direction = -1.0 if step < 0 else 1.0
    slewing_s = (direction * step - slew * tau) / slew
    if slewing_s <= 0:
        return vo - step * math.exp(-t / tau)
    if t < slewing_s:
        return v0 + direction * slew * t
    return vo - direction * slew * tau * math.exp(-(t - slewing_s) / tau)


def flash(value, thresholds):
    """Comparator i fires when its input exceeds threshold i."""
    return [1 if value > threshold else 0 for threshold in thresholds]


def thresholds(params, name, count):
    return [params[f"{name}_th_{i}"] for i in range(1, count + 1)]


def stimulus_input(stimulus, time_s):
    """Differential input of a stimulus at an absolute time of the transistor run."""
    return stimulus["amplitude_v"] * math.sin(2 * math.pi * stimulus["fin_hz"] * time_s
                                              + math.radians(stimulus["phase_deg"]))


def ideal_code(x):
    """8-bit code of an input normalised to ref_span_v."""
    return min(max(math.floor(128 * (x + 1)), 0), 255)
