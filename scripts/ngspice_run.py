"""Batch ngspice runs, their measurements, and the kit library, for the Lynx-rail scripts."""
import math
import os
import re
import subprocess
from pathlib import Path

NGSPICE_TIMEOUT = 1800  # seconds per deck
DEFAULT_PDK_ROOT = "/opt/pdk"  # used only when PDK_ROOT is not set
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FATAL_MARKERS = (
    "simulation(s) aborted",
    "simulation interrupted",
    "no simulations run",
    "timestep too small",
    "unknown subckt",
    "could not find include file",
)


class NgspiceError(Exception):
    """An ngspice run or a measurement from it that cannot be trusted."""


# KIT
def kit_library():
    """The sky130A combined model library under $PDK_ROOT."""
    return Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)) / KIT_LIBRARY


# NETLISTS
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.group(1).lower() for match in SUBCKT.finditer(text)}


def circuits_to_include(netlist_text, paths):
    """The circuit files that define something the sign-off netlist does not.

    A drawn cell comes as its extraction in the sign-off netlist, and including its
    schematic after it would define the same subcircuit twice.
    """
    defined = subcircuits(netlist_text)
    return [path for path in paths if not subcircuits(Path(path).read_text()) <= defined]


# MEASUREMENT PARSING
def parse_measurement(text, name):
    """Value of one measurement from ngspice output, as `name = value` with optional trailer.

    Accepts `vout_avg = 1.3512` and the .meas form `vout_avg  =  1.351200e+00 from= ... to= ...`.
    """
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
    values = []
    for match in pattern.finditer(text):
        rest = match.group(1).strip()
        token = rest.split()[0] if rest else ""
        if not NUMBER.fullmatch(token):
            raise NgspiceError(f"measurement {name} is garbled (value '{token}')")
        value = float(token)
        if not math.isfinite(value):
            raise NgspiceError(f"measurement {name} is not finite (value '{token}')")
        check_window(name, rest[len(token):])
        values.append(value)

    if not values:
        raise NgspiceError(f"measurement {name} is missing from the ngspice output")
    if any(value != values[0] for value in values):
        listed = ", ".join(f"{value:g}" for value in values)
        raise NgspiceError(f"measurement {name} is printed with different values ({listed})")
    return values[0]


def check_window(name, trailer):
    # ngspice prints an average over an empty window as zero, with from past to.
    window = dict(re.findall(r"(from|to)\s*=\s*(\S+)", trailer, re.IGNORECASE))
    if not window:
        return
    if set(window) != {"from", "to"} or not all(NUMBER.fullmatch(v) for v in window.values()):
        raise NgspiceError(f"measurement {name} has a garbled window")
    if float(window["from"]) >= float(window["to"]):
        raise NgspiceError(f"measurement {name} has an empty window "
                           f"(from {window['from']} past to {window['to']})")


# NGSPICE
def run_deck(deck_text, deck_path, purpose, cwd=None):
    """Run one batch ngspice deck and return its standard output once it is trusted."""
    # absolute, because ngspice runs in cwd, which may differ from the caller's folder
    deck_path = Path(deck_path).resolve()
    deck_path.write_text(deck_text)
    log_path = deck_path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=cwd, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError as error:
        raise NgspiceError(f"ngspice cannot be started ({error}), so {purpose} is not measured") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice timed out on {deck_path}, so {purpose} is not measured") from error

    output = result.stdout + "\n" + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with status {result.returncode} on {deck_path} "
                           f"before {purpose} was measured (log in {log_path})")
    lowered = output.lower()
    for marker in FATAL_MARKERS:
        if marker in lowered:
            raise NgspiceError(f"ngspice reported '{marker}' on {deck_path}, so {purpose} "
                               f"is not trusted (log in {log_path})")
    return result.stdout


def run_ngspice(deck_text, deck_path, name, cwd=None):
    """Run one batch ngspice deck and return the value of measurement `name`."""
    stdout = run_deck(deck_text, deck_path, name, cwd)
    try:
        return parse_measurement(stdout, name)
    except NgspiceError as error:
        raise NgspiceError(f"{error} (deck {deck_path}, log in {Path(deck_path).with_suffix('.log')})") from error
