"""Records too long for CI, from the pump model."""

import argparse
import csv
import glob
import os
import re
import sys

import numpy as np

from . import ICP
from . import model
from .trim import BASE_UNITS, CODE_NOMINAL, TrimError, trim_code

NS = 1e-9
GUARD = 5 * NS
"""Skews stop this far short of half a period, so that each comparison ends before the next edge."""
MISMATCH_LIMIT_PCT = 3.0
SAMPLE_FIELDS = ["sample", "up_a", "dn_a", "code", "mismatch_raw_pct", "mismatch_pct"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(ValueError):
    """A record input that is missing or garbled."""


def centre(parameters):
    """Centre of the output range, which runs from 0.7 V to VDD - 0.45 V."""
    return (parameters.out_v[0] + parameters.out_v[-1]) / 2


def inl_over_period(parameters, frequency_hz, points=41):
    """INL over skews that fill half a period either way, each comparison from the range centre."""
    reach = 0.5 / frequency_hz - GUARD
    skews = np.linspace(-reach, reach, points)
    results = [model.comparison_in_filter(parameters, skew, centre(parameters)) for skew in skews]
    charges = np.array([result[0] for result in results])
    low = min(result[1] for result in results)
    high = max(result[2] for result in results)
    return {"inl_pct": model.inl_percent(skews, charges, ICP * reach), "gain_ua": model.gain(skews, charges) * 1e6,
            "reach_ns": reach / NS, "out_min_v": low, "out_max_v": high, "skews": skews, "charges": charges}


def duty_sweep(parameters, duties, frequency_hz):
    """Rising and falling charges and the pair figure with REF at each duty."""
    return [(duty, *model.duty_offset(parameters, duty, 1 / frequency_hz, centre(parameters))) for duty in duties]


def read_samples(path):
    """The trim bench's mismatch samples, as written by 'samples'."""
    try:
        with open(path) as stream:
            rows = [line for line in stream if not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"can't read the samples: {error}") from None
    table = list(csv.DictReader(rows))
    if not table or list(table[0].keys()) != SAMPLE_FIELDS:
        raise RecordError(f"{path} has no rows under the header {','.join(SAMPLE_FIELDS)}")
    try:
        samples = {name: np.array([float(row[name]) for row in table]) for name in SAMPLE_FIELDS}
    except (TypeError, ValueError):
        raise RecordError(f"{path} holds a value that is not a number") from None
    if not all(np.all(np.isfinite(values)) for values in samples.values()):
        raise RecordError(f"{path} holds a value that is not a number")
    return samples


def predicted_worst(parameters, up_amps, dn_amps):
    """Worst mismatch over the range after the tester's trim, from mid-rail readings at code 16.

    The DN current scales with its unit count, and the model's tt curves give the change of
    mismatch over the range from its value at mid-rail.
    """
    code = trim_code(up_amps, dn_amps).code
    dn_trimmed = abs(dn_amps) * (BASE_UNITS + code) / (BASE_UNITS + CODE_NOMINAL)
    at_middle = 100 * (up_amps - dn_trimmed) / ((up_amps + dn_trimmed) / 2)
    curve = 100 * (parameters.up_a - parameters.dn_a) / ((parameters.up_a + parameters.dn_a) / 2)
    middle = np.interp((parameters.out_v[-1] + 0.45) / 2, parameters.out_v, curve)
    return float(np.max(np.abs(at_middle + curve - middle))), code


def trim_yield(parameters, samples, count=300, seed=1):
    """Share of drawn samples whose worst trimmed mismatch stays within the limit.

    The readings are drawn from the mean and covariance of the transistor samples' readings.
    What the model misses on each transistor sample (its worst mismatch less the model's) is
    drawn from that residual's own mean and spread.
    """
    readings = np.column_stack([samples["up_a"], samples["dn_a"]])
    if readings.shape[0] < 10:
        raise RecordError(f"{readings.shape[0]} samples are too few for a spread")
    predicted = np.array([predicted_worst(parameters, up, dn)[0] for up, dn in readings])
    residual = samples["mismatch_pct"] - predicted

    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(readings.mean(axis=0), np.cov(readings, rowvar=False), size=count)
    misses = generator.normal(residual.mean(), residual.std(ddof=1), size=count)
    worst = []
    refused = 0
    for (up, dn), miss in zip(drawn, misses):
        try:
            worst.append(predicted_worst(parameters, up, dn)[0] + miss)
        except TrimError:
            refused += 1
    worst = np.array(worst)
    passing = int(np.sum(np.abs(worst) <= MISMATCH_LIMIT_PCT))
    ratio = 100 * (readings[:, 0] / -readings[:, 1] - 1)
    return {"ratio_mean_pct": float(ratio.mean()), "ratio_sigma_pct": float(ratio.std(ddof=1)),
            "count": count, "passing": passing, "refused": refused, "yield_pct": 100 * passing / count,
            "worst_pct": float(np.max(np.abs(worst))) if worst.size else float("nan"),
            "model_on_samples_pct": float(np.max(predicted)), "residual_mean_pct": float(residual.mean()),
            "residual_sigma_pct": float(residual.std(ddof=1)), "worst": worst}


def collect_samples(folder):
    """Per-sample readings and figures from the trim bench's logs under a sign-off run's folder."""
    rows = []
    for path in sorted(glob.glob(os.path.join(folder, "tt_sample_*", "command.log")),
                       key=lambda name: int(re.search(r"tt_sample_(\d+)", name).group(1))):
        text = open(path).read()
        reading = re.search(rf"tester: UP-only ({NUMBER}) uA, DN-only ({NUMBER}) uA at code {CODE_NOMINAL}", text)
        figures = {name: re.search(rf"(?m)^{name} = ({NUMBER})\s*$", text) for name in SAMPLE_FIELDS[3:]}
        if reading is None or None in figures.values():
            raise RecordError(f"{path} lacks the readings or a figure")
        sample = int(re.search(r"tt_sample_(\d+)", path).group(1))
        rows.append([sample, float(reading.group(1)) * 1e-6, float(reading.group(2)) * 1e-6,
                     *(figures[name].group(1) for name in SAMPLE_FIELDS[3:])])
    if not rows:
        raise RecordError(f"no sample logs under {folder}")
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ripple = commands.add_parser("ripple")
    ripple.add_argument("--duty", type=float, default=0.45, help="REF duty, with FB at 50%%")
    for name in ("inl", "duty", "yield"):
        command = commands.add_parser(name)
        command.add_argument("parameters", help="parameters.json that the model bench wrote")
        if name == "yield":
            command.add_argument("samples", help="CSV of the 30 transistor samples")
    collect = commands.add_parser("samples")
    collect.add_argument("folder", help="the trim bench's folder of a sign-off run")
    collect.add_argument("run", help="words that name the run")
    options = parser.parse_args(arguments)

    try:
        if options.command == "samples":
            rows = collect_samples(options.folder)
            print(f"# Generated by python3 -m sissyncpump.records samples, from {options.run}")
            print(",".join(SAMPLE_FIELDS))
            for row in rows:
                print(",".join(f"{value:.6e}" if isinstance(value, float) else str(value) for value in row))
            return 0

        if options.command == "ripple":
            print(f"records: OUT ripple at lock with both edges compared, REF at {options.duty:.0%} duty, "
                  f"Icp {ICP * 1e6:.0f} uA, R1 {model.LOOP_R1 / 1e3:.0f} kOhm, C1 {model.LOOP_C1 * 1e12:.0f} pF, "
                  f"C2 {model.LOOP_C2 * 1e12:.0f} pF")
            for frequency in (1e6, 2e6, 4e6):
                step = ICP * abs(options.duty - 0.5) / frequency / (2 * model.LOOP_C2)
                print(f"records: {frequency / 1e6:.0f} MHz, one comparison's step {step * 1e3:.2f} mV")
                print(f"ripple_{frequency / 1e6:.0f}mhz_mv = {model.duty_ripple(options.duty, frequency) * 1e3:.2f}")
            return 0

        parameters = model.Parameters.load(options.parameters)
        print(f"records: model parameters from {options.parameters}")
        if options.command == "inl":
            for frequency in (1e6, 2e6, 4e6):
                print(f"records: INL at {frequency / 1e6:.0f} MHz, skews within +-{0.5e3 / (frequency / 1e6) - 5:.0f} ns")
                result = inl_over_period(parameters, frequency)
                print(f"inl_{frequency / 1e6:.0f}mhz_pct = {result['inl_pct']:.4f}")
                print(f"gain_{frequency / 1e6:.0f}mhz_ua = {result['gain_ua']:.4f}")
                print(f"out_span_{frequency / 1e6:.0f}mhz_v = {result['out_min_v']:.4f} to {result['out_max_v']:.4f}")
        elif options.command == "duty":
            print("records: REF duty against FB at 50%, 2 MHz: duty, Q_rise fC, Q_fall fC, pair ns")
            for duty, rising, falling, pair in duty_sweep(parameters, np.linspace(0.40, 0.60, 21), 2e6):
                print(f"duty {duty:.2f} {rising * 1e15:+10.3f} {falling * 1e15:+10.3f} {pair / NS:+8.3f}")
            print(f"lock_offset_ps = {model.lock_offset(parameters, centre(parameters)) * 1e12:.3f}")
        else:
            samples = read_samples(options.samples)
            print(f"records: {samples['sample'].size} transistor samples from {options.samples}")
            result = trim_yield(parameters, samples)
            print(f"records: UP over DN at code 16, mid-rail: {result['ratio_mean_pct']:+.3f} % mean, "
                  f"{result['ratio_sigma_pct']:.3f} % sigma over the transistor samples")
            print(f"records: the model gives {result['model_on_samples_pct']:.3f} % worst on the transistor samples; "
                  f"transistors less model {result['residual_mean_pct']:+.3f} +- {result['residual_sigma_pct']:.3f} %")
            print(f"yield_pct = {result['yield_pct']:.2f}")
            print(f"passing = {result['passing']} of {result['count']}")
            print(f"refused = {result['refused']}")
            print(f"worst_pct = {result['worst_pct']:.4f}")
    except (model.ModelError, RecordError, TrimError, OSError) as error:
        print(f"records: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
