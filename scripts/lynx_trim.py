#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import NgspiceError, circuits_to_include, kit_library, run_ngspice  # noqa: E402

# TRIM RULE CONSTANTS
TARGET_VOUT = 1.35
NOMINAL_CODE = 16
BASE_UNITS = 254  # units below the VFB tap at code 0
CODE_MIN = 0
CODE_MAX = 31
BITS = 5
LIMIT_MV = 10.0

TESTER_MEASUREMENT = "vout_avg"
DC_MEASUREMENT = "v(vout)"


class TrimError(Exception):
    """A code, deck template or setting that the trim cannot use (ngspice runs raise NgspiceError)."""


@dataclass
class TrimResult:
    untrimmed_vout: float
    code: int
    trimmed_vout: float | None
    passed: bool
    reason: str

    @property
    def untrimmed_error_mv(self):
        return (self.untrimmed_vout - TARGET_VOUT) * 1e3

    @property
    def trimmed_error_mv(self):
        if self.trimmed_vout is None:
            return None
        return (self.trimmed_vout - TARGET_VOUT) * 1e3


# RULE
def trim_code(nominal_vout):
    """Code that brings Vout to 1.35 V, from Vout measured at code 16.

    The amplifier holds VFB at VREF plus its offset, so Vout(c) = Vout(16) * 270 / (254 + c).
    The result is not clamped, so a caller can reject a part whose code falls outside 0..31.
    """
    exact = (BASE_UNITS + NOMINAL_CODE) * nominal_vout / TARGET_VOUT - BASE_UNITS
    return math.floor(exact + 0.5)


def predicted_vout(nominal_vout, code):
    return nominal_vout * (BASE_UNITS + NOMINAL_CODE) / (BASE_UNITS + code)


def code_in_range(code):
    return CODE_MIN <= code <= CODE_MAX


# DECKS
def fill_code(template, code):
    if not code_in_range(code):
        raise TrimError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    text = template
    for bit in range(BITS):
        placeholder = "@trim%d@" % bit
        if placeholder not in text:
            raise TrimError(f"deck template has no {placeholder} placeholder")
        text = text.replace(placeholder, str((code >> bit) & 1))
    return text


# PROCEDURE
def trim_part(measure):
    """Trim, verify and bin one part. `measure(code)` returns Vout at that code."""
    untrimmed = measure(NOMINAL_CODE)
    code = trim_code(untrimmed)
    if not code_in_range(code):
        return TrimResult(untrimmed, code, None, False,
                          f"code {code} is outside {CODE_MIN}..{CODE_MAX}")

    trimmed = measure(code)
    error_mv = (trimmed - TARGET_VOUT) * 1e3
    if abs(error_mv) > LIMIT_MV:
        return TrimResult(untrimmed, code, trimmed, False,
                          f"verified error {error_mv:+.2f} mV is outside +-{LIMIT_MV:g} mV")
    return TrimResult(untrimmed, code, trimmed, True, "verified within limits")


def tester_measure(template, workdir, cwd):
    def measure(code):
        deck = fill_code(template, code)
        return run_ngspice(deck, Path(workdir) / f"tester_code{code:02d}.cir", TESTER_MEASUREMENT, cwd)
    return measure


def dc_deck(header, netlist, circuit, fragment, code):
    lines = ["* Lynx-rail frozen-code trim bench", f".include {header}", f".include {netlist}"]
    if circuit and circuits_to_include(Path(netlist).read_text(), [circuit]):
        lines.append(f".include {circuit}")
    lines += [fill_code(fragment, code), "", ".control", "set num_threads=1", "op",
              f"print {DC_MEASUREMENT}", ".endc", ".end", ""]
    return "\n".join(lines)


def dc_measure(args):
    header = require_env("SIGNOFF_HEADER")
    netlist = require_env("SIGNOFF_NETLIST")
    workdir = Path(require_env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    circuit = Path(args.circuit).resolve() if args.circuit else None
    fragment = Path(args.fragment).read_text()

    # Both runs share the header's seed and one netlist, so they draw the same mismatch.
    def measure(code):
        deck = dc_deck(header, netlist, circuit, fragment, code)
        return run_ngspice(deck, workdir / f"trim_dc_code{code:02d}.cir", DC_MEASUREMENT, workdir)
    return measure


def require_env(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"environment variable {name} is not set")
    if name != "SIGNOFF_DIR" and not Path(value).is_file():
        raise TrimError(f"{name} names {value}, which is not a file")
    return value


# COMMANDS
def command_tester(args):
    template_path = Path(args.template).resolve()
    # ngspice does not expand environment variables in .lib, so the deck names the kit as @kit@
    template = template_path.read_text().replace("@kit@", str(kit_library()))
    if args.workdir:
        workdir = Path(args.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        result = trim_part(tester_measure(template, workdir, template_path.parent))
    else:
        with tempfile.TemporaryDirectory(prefix="lynx_trim_") as scratch:
            result = trim_part(tester_measure(template, scratch, template_path.parent))

    print(f"untrimmed: {result.untrimmed_vout:.5f} V at code {NOMINAL_CODE} "
          f"({result.untrimmed_error_mv:+.2f} mV)")
    print(f"code: {result.code}")
    if result.trimmed_vout is not None:
        print(f"verified: {result.trimmed_vout:.5f} V ({result.trimmed_error_mv:+.2f} mV)")
    print(f"bin: {'pass' if result.passed else 'reject'}, {result.reason}")
    return 0 if result.passed else 2


def command_dc(args):
    measure = dc_measure(args)
    untrimmed = measure(NOMINAL_CODE)
    print(f"untrimmed_error_mv = {(untrimmed - TARGET_VOUT) * 1e3:.4f}", flush=True)

    code = trim_code(untrimmed)
    if not code_in_range(code):
        raise TrimError(f"part rejected, code {code} is outside {CODE_MIN}..{CODE_MAX}")
    trimmed = measure(code)
    print(f"trimmed_error_mv = {(trimmed - TARGET_VOUT) * 1e3:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Production setpoint trim of Lynx-rail, with ngspice standing in for the tester.")
    commands = parser.add_subparsers(dest="command", required=True)

    tester = commands.add_parser("tester", help="trim one part from a tester deck template")
    tester.add_argument("--template", required=True,
                        help="deck with @trim0@..@trim4@ that prints vout_avg")
    tester.add_argument("--workdir", help="folder for the filled decks and logs")
    tester.set_defaults(handler=command_tester)

    dc = commands.add_parser("dc", help="frozen-code DC trim under the signoff environment")
    dc.add_argument("--fragment", required=True,
                    help="deck fragment with @trim0@..@trim4@ and a node vout")
    dc.add_argument("--circuit", help="top-level circuit file to include")
    dc.set_defaults(handler=command_dc)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (TrimError, NgspiceError, OSError) as error:
        print(f"lynx_trim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
