"""What the tester does at a forced output: static pins, UP-only and DN-only readings, the trim step."""

import os
import sys

from session import Session, cpu_seconds

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sissyncpump.trim import CODE_NOMINAL, trim_code  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27
TRIM_PINS = [f"trim{bit}" for bit in range(5)]


class Corner:
    """The corner that signoff runs this command at."""

    def __init__(self):
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

    @property
    def range(self):
        return 0.7, self.vdd - 0.45

    @property
    def centre(self):
        return (self.vdd + 0.25) / 2


def static_pin(name):
    """A static input driven through a kit buffer from its own source, as a tester pin is."""
    return [f"v{name}_src {name}_src 0 0", f"xb{name} {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2"]


def set_pin(session, name, high, vdd):
    session.command(f"alter v{name}_src dc={vdd if high else 0}")


def set_code(session, code, vdd):
    for bit, pin in enumerate(TRIM_PINS):
        set_pin(session, pin, code >> bit & 1, vdd)


def set_supply(session, vdd, temp):
    session.command(f"alter vdd dc={vdd}")
    session.command(f"alter vio dc={vdd}")
    session.command(f"option temp={temp}")


def steer(session, mode, vdd):
    """mode: 'up', 'dn' or None for no test steering."""
    set_pin(session, "test_up", mode == "up", vdd)
    set_pin(session, "test_dn", mode == "dn", vdd)


def reading(session, mode, vdd):
    """Current out of OUT into the forcing source, in one test mode, from an operating point."""
    steer(session, mode, vdd)
    session.command("op")
    return session.value("vforce#branch")


def find_code(session):
    """UP-only and DN-only readings at mid-rail, 27 C and 1.8 V, with the nominal code, then the trim procedure."""
    set_supply(session, TRIM_VDD, TRIM_TEMP)
    set_code(session, CODE_NOMINAL, TRIM_VDD)
    session.command(f"alter vforce dc={TRIM_VDD / 2}")
    up = reading(session, "up", TRIM_VDD)
    dn = reading(session, "dn", TRIM_VDD)
    steer(session, None, TRIM_VDD)
    print(f"tester: UP-only {up * 1e6:.4f} uA, DN-only {dn * 1e6:.4f} uA at code {CODE_NOMINAL}, {TRIM_TEMP} C, {TRIM_VDD} V")
    result = trim_code(up, dn)
    print(f"tester: code {result.code} (exact {result.exact:.2f}){' saturated' if result.saturated else ''}")
    return result


def mismatch_percent(up, dn):
    """Signed UP/DN mismatch over their mean, from readings of opposite signs."""
    return 100 * (up + dn) / ((up - dn) / 2)


def open_session(corner, deck_name, lines):
    """Write the deck with signoff's header and netlist, and load it."""
    path = os.path.join(corner.folder, deck_name)
    text = [f"* {deck_name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines, ".end"]
    with open(path, "w") as stream:
        stream.write("\n".join(text) + "\n")
    session = Session(os.path.join(corner.folder, deck_name.replace(".sp", ".log")))
    session.load(path)
    return session


def report_cpu():
    print(f"cpu_s = {cpu_seconds():.2f}")
