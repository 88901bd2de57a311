#!/usr/bin/env python3
"""Model bench: the model's parameters from block runs, and its gain against the macro's charge."""

import argparse
import os
import sys
import types

import numpy as np

import tester
from session import SimulationError
from sissyncpump import ICP, model
from sissyncpump.measure import MeasureError, charge, edges
from sissyncpump.trim import TrimError
from stimulus import NS

RISE = 800 * NS
HALF_PERIOD = 250 * NS
WINDOW_START = 550 * NS
SETTLE = 100 * NS
SWEEP_POINTS = 13
SHARING_SKEWS = np.array([40e-12, 80e-12, 160e-12, 400e-12, 2 * NS])
CHECK_PAIRS = np.array([50e-12, 1 * NS, 20 * NS])
CHECK_SINGLE = 200 * NS
LEAK_WINDOW = (1000 * NS, 1500 * NS)
LEAK_TEMPS = (85.0, 125.0)
LEAK_TOLERANCE = "abstol=1e-15 gmin=1e-15"
DEFAULT_TOLERANCE = "abstol=1e-12 gmin=1e-12"
UNHOOKED = "1e18"
NOISE_SWEEP = "dec 4 1k 10meg"


def clock(start_ns, fall_ns):
    return f"0 0 {start_ns - 0.05}n 0 {start_ns + 0.05}n {{vdd}} {fall_ns - 0.05}n {{vdd}} {fall_ns + 0.05}n 0"


def deck(corner):
    lines = [
        ".options reltol=1e-4 chgtol=1e-16",
        f'.include "{corner.root}/cells/sissyncpump.spice"',
        f'.include "{corner.root}/benches/loop_filter.sp"',
        "vdd vdd 0 {vdd}",
        "vio vio 0 {vdd}",
        "iref vdd iref 10u",
        f"vref_src ref_src 0 pwl({clock(RISE / NS, (RISE + HALF_PERIOD) / NS)})",
        f"vfb_src fb_src 0 pwl({clock(RISE / NS, (RISE + HALF_PERIOD) / NS)})",
        "xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2",
        "xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2",
        "vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})",
        "vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)",
        "xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2",
        "xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2",
    ]
    for pin in ["edge", "test_up", "test_dn", *tester.TRIM_PINS]:
        lines += tester.static_pin(pin)
    lines += [
        "xdut ref fb active hold edge trim0 trim1 trim2 trim3 trim4 test_up test_dn iref out vdd 0 sissyncpump",
        "vsense out filt 0",
        # Noiseless links let the runs switch between the forcing source and the loop filter.
        # Unhooked, a link is 1e18 ohm, since 1e12 passes 0.3 pA, more than the leakage at 27 C.
        "rlink filt lf 1 noisy=0",
        "xfilter lf 0 loop_filter",
        "rforce filt force 1 noisy=0",
        "vforce force 0 {vdd/2}",
        "vinput input 0 dc 0 ac 1",
        "rinput input 0 1k noisy=0",
        ".ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(lf)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}",
        ".save i(vsense) i(vforce) v(ref) v(fb) v(xdut.up) v(xdut.dn)",
    ]
    return lines


def fb_edges(session, corner, rise_skew, fall_skew):
    """Move FB's rising and falling edges so that REF leads each by its skew."""
    rise = (RISE + rise_skew) / NS
    fall = (RISE + HALF_PERIOD + fall_skew) / NS
    points = clock(rise, fall).replace("{vdd}", f"{corner.vdd}")
    session.command(f"alter @vfb_src[pwl] = [ {points} ]")


def comparisons(session, corner, rise_skew, fall_skew):
    """Charges of the rising and the falling comparison at these skews, each in its own window."""
    # The step is left to the error control. Forcing 5 ps steps across each comparison moved the
    # 50 ps points at tt by 0.011 fC at most, a fortieth of their tolerance, at five times the CPU.
    fb_edges(session, corner, rise_skew, fall_skew)
    rising_end = RISE + max(rise_skew, 0)
    falling_start = RISE + HALF_PERIOD + min(fall_skew, 0)
    split = (rising_end + falling_start) / 2
    stop = RISE + HALF_PERIOD + max(fall_skew, 0) + SETTLE
    session.command(f"tran 0.1n {stop / NS}n 0 1n")
    times = session.vector("time")
    current = session.vector("vsense#branch")
    return charge(times, current, WINDOW_START, split), charge(times, current, split, stop - 5 * NS)


def hook(session, loop_filter):
    """Load OUT with the loop filter, or force it through the tester's source."""
    session.command(f"alter rlink {1 if loop_filter else UNHOOKED}")
    session.command(f"alter rforce {UNHOOKED if loop_filter else 1}")


def sweep(session, corner, mode):
    tester.steer(session, mode, corner.vdd)
    low, high = corner.range
    session.command(f"dc vforce {low} {high + 1e-6} {(high - low) / (SWEEP_POINTS - 1)}")
    values = session.vector("vforce#branch")
    if len(values) != SWEEP_POINTS:
        raise SimulationError(f"the {mode} sweep gave {len(values)} points, not {SWEEP_POINTS}")
    sign = 1 if mode == "up" else -1
    if np.any(values * sign <= 0):
        raise MeasureError(f"the {mode}-only current has the wrong sign somewhere in the range")
    return np.abs(values)


def standby(session, corner, held):
    """Keep the macro in standby through a transient, or restore the wake at 100 and 300 ns."""
    if held:
        session.command("alter @vactive_src[pwl] = [ 0 0 1 0 ]")
        session.command(f"alter @vhold_src[pwl] = [ 0 {corner.vdd} 1 {corner.vdd} ]")
    else:
        session.command(f"alter @vactive_src[pwl] = [ 0 0 99.95n 0 100.05n {corner.vdd} ]")
        session.command(f"alter @vhold_src[pwl] = [ 0 {corner.vdd} 299.95n {corner.vdd} 300.05n 0 ]")


def leakage_point(session, out_v):
    """Standby current into the forcing source, late in a transient."""
    session.command(f"alter vforce dc={out_v}")
    session.command(f"tran 1n {LEAK_WINDOW[1] / NS + 5}n 0 5n")
    times = session.vector("time")
    current = session.vector("vforce#branch")
    return charge(times, current, *LEAK_WINDOW) / (LEAK_WINDOW[1] - LEAK_WINDOW[0])


def rising_falling(times, values, level):
    """Rising and falling crossings of a trace."""
    found = edges(times, values, level)
    after = np.interp(np.asarray(found) + 1e-12, times, values) > level if found else []
    return [t for t, high in zip(found, after) if high], [t for t, high in zip(found, after) if not high]


def pulse_timing(session, corner):
    """Overlap, the widths beyond it and the path delays of a zero-skew comparison."""
    times = session.vector("time")
    level = corner.vdd / 2
    ref, _ = rising_falling(times, session.vector("ref"), level)
    fb, _ = rising_falling(times, session.vector("fb"), level)
    up_rising, up_falling = rising_falling(times, session.vector("xdut.up"), level)
    dn_rising, dn_falling = rising_falling(times, session.vector("xdut.dn"), level)
    if not (ref and fb and up_rising and up_falling and dn_rising and dn_falling):
        raise MeasureError("the zero-skew comparison has no complete UP and DN pulses")
    up_rise = next(t for t in up_rising if t > ref[0])
    dn_rise = next(t for t in dn_rising if t > fb[0])
    up_width = next(t for t in up_falling if t > up_rise) - up_rise
    dn_width = next(t for t in dn_falling if t > dn_rise) - dn_rise
    overlap = min(up_rise + up_width, dn_rise + dn_width) - max(up_rise, dn_rise)
    if overlap <= 0:
        raise MeasureError("UP and DN never overlapped, so the comparison is missing")
    return {"overlap_s": overlap, "up_delay_s": up_width - overlap, "dn_delay_s": dn_width - overlap,
            "ref_to_up_s": up_rise - ref[0], "fb_to_dn_s": dn_rise - fb[0]}


def noise_spectrum(session, corner):
    """Output current noise with both sources steered into OUT, held at mid-rail."""
    session.command("save all")
    session.command("alter rlink 1e12")
    session.command("alter rforce 1")
    session.command(f"alter vforce dc={corner.vdd / 2}")
    tester.set_pin(session, "test_up", True, corner.vdd)
    tester.set_pin(session, "test_dn", True, corner.vdd)
    session.command(f"noise v(filt, force) vinput {NOISE_SWEEP}")
    spectra = [line.removeprefix("stdout ").replace("Current", "").split()[0] for line in session.command("setplot")
               if "Noise Spectral Density" in line]
    if not spectra:
        raise SimulationError("the noise analysis left no spectrum")
    session.command(f"setplot {spectra[0]}")
    frequency = session.vector("frequency")
    density = session.vector("onoise_spectrum") ** 2
    tester.steer(session, None, corner.vdd)
    return frequency, density


def current_terms(pulses, skew, level):
    """Charge of the current pulses alone, from the figures taken so far."""
    return float(model.current_charge(types.SimpleNamespace(**pulses), skew, level))


def check_points():
    """(edge, skew) of every checked comparison, and the skews of each run that makes them."""
    runs = [(0.0, 0.0)]
    for skew in CHECK_PAIRS:
        runs += [(skew, skew), (-skew, -skew)]
    runs += [(CHECK_SINGLE, 0.0), (-CHECK_SINGLE, 0.0), (0.0, CHECK_SINGLE), (0.0, -CHECK_SINGLE)]
    return runs


def model_point(parameters, skew, centre, edge):
    """The model's charge for a checked comparison; a long one moves OUT, so it is stepped through the filter."""
    if abs(skew) > CHECK_PAIRS[-1]:
        return model.comparison_in_filter(parameters, skew, centre, step_s=0.01 * NS, edge=edge)[0]
    return float(model.charge(parameters, skew, centre, edge))


def timing_only(session, corner):
    """The model's PFD timing alone, from one zero-skew comparison at the forced centre."""
    found = tester.find_code(session)
    tester.set_supply(session, corner.vdd, corner.temp)
    tester.set_code(session, found.code, corner.vdd)
    tester.steer(session, None, corner.vdd)
    hook(session, False)
    session.command(f"alter vforce dc={corner.centre}")
    comparisons(session, corner, 0.0, 0.0)
    figures = pulse_timing(session, corner)
    print(f"model: overlap {figures['overlap_s'] / NS:.3f} ns, widths beyond it UP {figures['up_delay_s'] * 1e12:.1f} ps "
          f"DN {figures['dn_delay_s'] * 1e12:.1f} ps, REF to UP {figures['ref_to_up_s'] / NS:.3f} ns, "
          f"FB to DN {figures['fb_to_dn_s'] / NS:.3f} ns")
    print(f"overlap_ns = {figures['overlap_s'] / NS:.4f}")
    print(f"up_delay_ps = {figures['up_delay_s'] * 1e12:.2f}")
    print(f"dn_delay_ps = {figures['dn_delay_s'] * 1e12:.2f}")
    print(f"code = {found.code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", action="store_true",
                        help="take the PFD timing that the model uses (t_ov and the path delays) and stop")
    arguments = parser.parse_args()
    corner = tester.Corner()
    session = tester.open_session(corner, "model.sp", deck(corner))
    if arguments.timing:
        try:
            timing_only(session, corner)
        except (SimulationError, TrimError, MeasureError, StopIteration) as error:
            print(f"model: failed: {error!r}", file=sys.stderr)
            return 1
        tester.report_cpu()
        return 0

    figures = {"temp_c": corner.temp}
    low, high = corner.range
    centre = corner.centre
    try:
        found = tester.find_code(session)
        tester.set_supply(session, corner.vdd, corner.temp)
        tester.set_code(session, found.code, corner.vdd)

        # Sweep each source over the output range
        figures["out_v"] = np.linspace(low, high, SWEEP_POINTS).tolist()
        figures["up_a"] = sweep(session, corner, "up").tolist()
        figures["dn_a"] = sweep(session, corner, "dn").tolist()
        tester.steer(session, None, corner.vdd)
        print(f"model: I_UP {figures['up_a'][0] * 1e6:.3f} to {figures['up_a'][-1] * 1e6:.3f} uA, "
              f"I_DN {figures['dn_a'][0] * 1e6:.3f} to {figures['dn_a'][-1] * 1e6:.3f} uA over {low:.2f} to {high:.2f} V")

        # Take standby leakage at three levels and two temperatures, with fine tolerances
        hook(session, False)
        standby(session, corner, True)
        levels = [low, corner.vdd / 2, high]
        session.command(f"option {LEAK_TOLERANCE}")
        signed = {}
        for temp in LEAK_TEMPS:
            session.command(f"option temp={temp}")
            signed[temp] = [leakage_point(session, level) for level in levels]
            print(f"model: standby current at {temp:.0f} C: "
                  + ", ".join(f"{a * 1e12:+.4f} pA at {v:.2f} V" for v, a in zip(levels, signed[temp])))
        session.command(f"option {DEFAULT_TOLERANCE}")
        session.command(f"option temp={corner.temp}")
        standby(session, corner, False)
        figures.update({"leak_v": levels, "leak_warm_c": LEAK_TEMPS[0], "leak_hot_c": LEAK_TEMPS[1],
                        "leak_warm_a": [abs(a) for a in signed[LEAK_TEMPS[0]]],
                        "leak_hot_a": [abs(a) for a in signed[LEAK_TEMPS[1]]]})

        # Time the PFD at the centre, then take the charge that the pulses don't explain at each level
        zero = {}
        for level in [centre, low, high]:
            session.command(f"alter vforce dc={level}")
            zero[level] = comparisons(session, corner, 0.0, 0.0)
            if level == centre:
                figures.update(pulse_timing(session, corner))
        levels = [low, centre, high]
        pulses = {name: np.asarray(figures[name]) for name in ("out_v", "up_a", "dn_a", "overlap_s", "up_delay_s", "dn_delay_s")}
        figures["injection_v"] = levels
        for index, edge in enumerate(model.EDGES):
            figures[f"injection_{edge}_c"] = [zero[level][index] - current_terms(pulses, 0.0, level) for level in levels]
        print(f"model: overlap {figures['overlap_s'] / NS:.3f} ns, widths beyond it UP {figures['up_delay_s'] * 1e12:.1f} ps "
              f"DN {figures['dn_delay_s'] * 1e12:.1f} ps, REF to UP {figures['ref_to_up_s'] / NS:.3f} ns, "
              f"FB to DN {figures['fb_to_dn_s'] / NS:.3f} ns")
        for edge in model.EDGES:
            print(f"model: injected charge, {edge}: " + ", ".join(
                f"{q * 1e15:+.3f} fC at {v:.3f} V" for v, q in zip(levels, figures[f"injection_{edge}_c"])))

        # Take the charge that the switch edges share from forced-output runs near zero skew
        session.command(f"alter vforce dc={centre}")
        figures["sharing_s"] = SHARING_SKEWS.tolist()
        for side, sign in (("up", 1), ("dn", -1)):
            for edge in model.EDGES:
                figures[f"sharing_{side}_{edge}_c"] = []
            for skew in sign * SHARING_SKEWS:
                charges = comparisons(session, corner, skew, skew)
                for index, edge in enumerate(model.EDGES):
                    beyond = charges[index] - zero[centre][index] - (current_terms(pulses, skew, centre) - current_terms(pulses, 0.0, centre))
                    figures[f"sharing_{side}_{edge}_c"].append(beyond)
                print(f"model: forced at {skew * 1e12:+.0f} ps: rise {charges[0] * 1e15:+.3f} fC, fall {charges[1] * 1e15:+.3f} fC")
        for side in ("up", "dn"):
            for edge in model.EDGES:
                print(f"model: shared charge, {side.upper()} leading, {edge}: " + ", ".join(
                    f"{q * 1e15:+.3f} fC at {s * 1e12:.0f} ps" for s, q in zip(SHARING_SKEWS, figures[f"sharing_{side}_{edge}_c"])))

        # Charge of the whole macro into the loop filter at the checked skews
        tester.steer(session, None, corner.vdd)
        hook(session, True)
        session.command(f"alter vforce dc={centre}")
        measured = {}
        for rise_skew, fall_skew in check_points():
            charges = comparisons(session, corner, rise_skew, fall_skew)
            for edge, skew, value in zip(model.EDGES, (rise_skew, fall_skew), charges):
                if (edge, skew) not in measured:
                    measured[edge, skew] = value
            print(f"model: into the filter, rise {rise_skew / NS:+8.3f} ns {charges[0] * 1e15:+10.3f} fC, "
                  f"fall {fall_skew / NS:+8.3f} ns {charges[1] * 1e15:+10.3f} fC")

        # Fit the noise terms
        frequency, density = noise_spectrum(session, corner)
        noise_fit = model.fit_noise(frequency, density)
        figures.update({name: value for name, value in noise_fit.items() if name != "fit_error"})
        print(f"model: noise fit within {noise_fit['fit_error'] * 100:.1f} % of .noise over {frequency[0]:.0f} Hz to {frequency[-1]:.3g} Hz")
        parameters = model.Parameters.from_figures(figures)
        parameters.save(os.path.join(corner.folder, "parameters.json"))
    except (SimulationError, TrimError, MeasureError, model.ModelError, StopIteration) as error:
        print(f"model: failed: {error!r}", file=sys.stderr)
        return 1

    # Compare each point's gain, (Q(s) - Q(0)) / s, with the same from the transistors
    rows = []
    for edge in model.EDGES:
        zero_transistor = measured[edge, 0.0]
        zero_model = model_point(parameters, 0.0, centre, edge)
        for (point_edge, skew), value in sorted(measured.items(), key=lambda item: (item[0][0], item[0][1])):
            if point_edge != edge or skew == 0:
                continue
            predicted = model_point(parameters, skew, centre, edge)
            transistor_gain = model.point_gains([skew], [value], zero_transistor)[0]
            model_gain = model.point_gains([skew], [predicted], zero_model)[0]
            rows.append((edge, skew, value, predicted, transistor_gain, model_gain))
    errors = model.gain_error_percent([row[5] for row in rows], [row[4] for row in rows])
    print("model: edge   skew ns   Q transistors fC   Q model fC   gain/Icp transistors   gain/Icp model   error %")
    for (edge, skew, value, predicted, transistor_gain, model_gain), error in zip(rows, errors):
        print(f"model: {edge:4s} {skew / NS:+9.3f} {value * 1e15:+16.3f} {predicted * 1e15:+12.3f} "
              f"{transistor_gain / ICP:20.4f} {model_gain / ICP:16.4f} {error:+9.3f}")
    for edge in model.EDGES:
        print(f"model: zero skew, {edge}: {measured[edge, 0.0] * 1e15:+.3f} fC from the transistors, "
              f"{model_point(parameters, 0.0, centre, edge) * 1e15:+.3f} fC from the model")
    worst = model.worst_point(errors)
    print(f"model: worst point {rows[worst][0]} at {rows[worst][1] / NS:+.3f} ns")

    try:
        lock = model.lock_offset(parameters, centre)
    except model.ModelError as error:
        print(f"model: failed: {error!r}", file=sys.stderr)
        return 1

    # Compare the gain near zero, the mean slope of both comparisons over -50 to +50 ps
    near = CHECK_PAIRS[0]
    transistor_near = np.mean([(measured[edge, near] - measured[edge, -near]) / (2 * near) for edge in model.EDGES]) / ICP
    model_near = model.local_gain(parameters, centre, 0.0, near)
    lock_gain = model.local_gain(parameters, centre, lock, 1e-12)
    print(f"model: gain over +-{near * 1e12:.0f} ps, {transistor_near:.4f} Icp from the transistors, "
          f"{model_near:.4f} Icp from the model; the model's slope at its lock offset {lock_gain:.4f} Icp")
    law = model.leakage(parameters, np.array(parameters.leak_v), 125.0)
    print("model: leakage law at 125 C " + ", ".join(f"{a * 1e12:.3f} pA" for a in law) + ", activation "
          + ", ".join(f"{e:.3f} eV" for e in model.activation_ev(parameters)))
    own_temp = float(np.max(model.leakage(parameters, np.array(parameters.leak_v), corner.temp)))
    coolest, hottest = model.leakage_range(parameters)
    where = "inside" if coolest <= corner.temp <= hottest else "outside"
    print(f"model: leakage law at the corner's {corner.temp:.0f} C, {own_temp * 1e12:.4g} pA, {where} "
          f"the law's range of {coolest:.0f} to {hottest:.0f} C")

    print(f"gain_error_pct = {abs(errors[worst]):.4f}")
    print(f"lock_offset_ps = {lock * 1e12:.3f}")
    print(f"lock_gain_icp = {lock_gain:.4f}")
    print(f"gain_50ps_icp = {model_near:.4f}")
    print(f"gain_50ps_transistors_icp = {transistor_near:.4f}")
    print(f"up_ua = {float(model.up_current(parameters, centre)) * 1e6:.4f}")
    print(f"dn_ua = {float(model.dn_current(parameters, centre)) * 1e6:.4f}")
    print(f"overlap_ns = {parameters.overlap_s / NS:.4f}")
    print(f"leak_125c_na = {float(np.max(law)) * 1e9:.5f}")
    print(f"leak_corner_pa = {own_temp * 1e12:.4g}")
    print(f"noise_model_pa = {float(np.sqrt(model.noise_density(parameters, 100e3))) * 1e12:.3f}")
    print(f"code = {found.code}")
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
