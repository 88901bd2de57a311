#!/usr/bin/env python3
"""Model bench: the model's parameters from block runs, and its gain against the macro's charge."""

import os
import sys

import numpy as np

import tester
from session import SimulationError
from sissyncpump import model
from sissyncpump.measure import MeasureError, charge, edges
from sissyncpump.trim import TrimError
from stimulus import NS

EDGE = 800 * NS
WINDOW = (550 * NS, 1250 * NS)
STOP = 1300 * NS
SKEWS = np.array([-20, -10, 0, 10, 20]) * NS
SWEEP_POINTS = 13
LEAK_WINDOW = (1000 * NS, 1500 * NS)
NOISE_SWEEP = "dec 4 1k 10meg"


def deck(corner):
    lines = [
        ".options reltol=1e-4 chgtol=1e-16",
        f'.include "{corner.root}/cells/sissyncpump.spice"',
        f'.include "{corner.root}/benches/loop_filter.sp"',
        "vdd vdd 0 {vdd}",
        "vio vio 0 {vdd}",
        "iref vdd iref 10u",
        f"vref_src ref_src 0 pulse(0 {{vdd}} {EDGE / NS - 0.05}n 0.1n 0.1n 10u 20u)",
        f"vfb_src fb_src 0 pulse(0 {{vdd}} {EDGE / NS - 0.05}n 0.1n 0.1n 10u 20u)",
        "xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2",
        "xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2",
        "vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})",
        "vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)",
        "xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2",
        "xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2",
    ]
    for pin in ["test_up", "test_dn", *tester.TRIM_PINS]:
        lines += tester.static_pin(pin)
    lines += [
        "xdut ref fb active hold trim0 trim1 trim2 trim3 trim4 test_up test_dn iref out vdd 0 sissyncpump",
        "vsense out filt 0",
        # Noiseless links let the runs switch between the forcing source and the loop filter.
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


def fb_delay(session, corner, skew):
    """Move FB's edge so that REF leads by the skew."""
    start = (EDGE + skew) / NS - 0.05
    session.command(f"alter @vfb_src[pulse] = [ 0 {corner.vdd} {start}n 0.1n 0.1n 10u 20u ]")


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


def transient(session):
    session.command(f"tran 0.1n {STOP / NS}n 0 1n")
    times = session.vector("time")
    return times, session.vector("vsense#branch")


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


def main():
    corner = tester.Corner()
    session = tester.open_session(corner, "model.sp", deck(corner))
    figures = {"temp_c": corner.temp}
    try:
        found = tester.find_code(session)
        tester.set_supply(session, corner.vdd, corner.temp)
        tester.set_code(session, found.code, corner.vdd)

        # Sweep each source over the output range
        low, high = corner.range
        figures["out_v"] = np.linspace(low, high, SWEEP_POINTS).tolist()
        figures["up_a"] = sweep(session, corner, "up").tolist()
        figures["dn_a"] = sweep(session, corner, "dn").tolist()
        tester.steer(session, None, corner.vdd)
        print(f"model: I_UP {figures['up_a'][0] * 1e6:.3f} to {figures['up_a'][-1] * 1e6:.3f} uA, "
              f"I_DN {figures['dn_a'][0] * 1e6:.3f} to {figures['dn_a'][-1] * 1e6:.3f} uA over {low:.2f} to {high:.2f} V")

        # Take standby leakage at three levels, the loop filter unhooked
        session.command("alter rlink 1e12")
        standby(session, corner, True)
        levels = [low, corner.vdd / 2, high]
        figures["leak_v"] = levels
        figures["leak_a"] = [leakage_point(session, level) for level in levels]
        standby(session, corner, False)
        print("model: standby leakage " + ", ".join(f"{a * 1e12:+.2f} pA at {v:.2f} V" for v, a in zip(levels, figures["leak_a"])))

        # Time the PFD at mid-rail, then take the charge that the pulses don't explain at each level
        charges = {}
        for level in [levels[1], levels[0], levels[2]]:
            session.command(f"alter vforce dc={level}")
            times, current = transient(session)
            charges[level] = charge(times, current, *WINDOW)
            if level == levels[1]:
                figures.update(pulse_timing(session, corner))
        up_time = figures["overlap_s"] + figures["up_delay_s"]
        dn_time = figures["overlap_s"] + figures["dn_delay_s"]
        figures["injection_v"] = levels
        figures["injection_c"] = [charges[level] - np.interp(level, figures["out_v"], figures["up_a"]) * up_time
                                  + np.interp(level, figures["out_v"], figures["dn_a"]) * dn_time for level in levels]
        print(f"model: overlap {figures['overlap_s'] / NS:.3f} ns, widths beyond it UP {figures['up_delay_s'] * 1e12:.1f} ps "
              f"DN {figures['dn_delay_s'] * 1e12:.1f} ps, REF to UP {figures['ref_to_up_s'] / NS:.3f} ns, "
              f"FB to DN {figures['fb_to_dn_s'] / NS:.3f} ns")
        print("model: injected charge " + ", ".join(f"{q * 1e15:+.2f} fC at {v:.2f} V" for v, q in zip(levels, figures["injection_c"])))

        # Charge of the whole macro at five skews into the loop filter
        session.command("alter rforce 1e12")
        session.command("alter rlink 1")
        session.command(f"alter vforce dc={corner.centre}")
        transistor = []
        for skew in SKEWS:
            fb_delay(session, corner, skew)
            times, current = transient(session)
            transistor.append(charge(times, current, *WINDOW))
            print(f"model: skew {skew / NS:+5.1f} ns: {transistor[-1] * 1e15:+9.2f} fC")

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

    transistor_gain = model.gain(SKEWS, transistor)
    model_gain = model.model_gain(parameters, SKEWS, corner.centre)
    error = model.gain_error_percent(model_gain, transistor_gain)
    print(f"model: gain {model_gain * 1e6:.4f} uA from the model, {transistor_gain * 1e6:.4f} uA from the transistors")
    print(f"gain_error_pct = {abs(error):.4f}")
    print(f"gain_ua = {model_gain * 1e6:.4f}")
    print(f"transistor_gain_ua = {transistor_gain * 1e6:.4f}")
    print(f"up_ua = {float(model.up_current(parameters, corner.centre)) * 1e6:.4f}")
    print(f"dn_ua = {float(model.dn_current(parameters, corner.centre)) * 1e6:.4f}")
    print(f"overlap_ns = {parameters.overlap_s / NS:.4f}")
    print(f"leak_model_na = {float(np.max(np.abs(parameters.leak_a))) * 1e9:.5f}")
    print(f"noise_model_pa = {float(np.sqrt(model.noise_density(parameters, 100e3))) * 1e12:.3f}")
    print(f"code = {found.code}")
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
