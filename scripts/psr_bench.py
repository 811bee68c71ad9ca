#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu_time  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FROZEN_TEMPLATE = ROOT / "benches" / "psr_frozen.cir"
LOOP_TEMPLATE = ROOT / "benches" / "psr_loop.cir"
CORE = ROOT / "circuits" / "lynx_core.spice"
RAIL = ROOT / "circuits" / "lynx_rail.spice"
SHIFTER = ROOT / "circuits" / "shifter_cosim.spice"
FROZEN_CELLS = ("lynx_core", "bias", "divider", "vint_clamp")

CODES = range(17)
STILL_SPAN = 0.5  # code steps over the loop-running window
LOOP_SUMS = ("loop_out_sin", "loop_out_cos", "loop_in_sin", "loop_in_cos")

SPICE_VALUE = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*", re.IGNORECASE)
FROZEN_PREFIX = "frozen code"
FROZEN_MEASURED = re.compile(r"frozen code (\d+) 1mhz_db (\S+) 10mhz_db (\S+)")
# The shared code loop reports a skipped code without the word "frozen".
FROZEN_SKIPPED = re.compile(r"(?:frozen )?code (\d+) out of range(?: .*)?")


class PsrError(Exception):
    pass


# ENVIRONMENT
def require_env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise PsrError(f"environment variable {name} is not set")
    return value


def row_value(name):
    value = require_env(name)
    if not SPICE_VALUE.fullmatch(value):
        raise PsrError(f"{name} is '{value}', which is not a SPICE value")
    return value


# DECKS
def fill(template, values):
    text = template
    for key, value in values.items():
        placeholder = "@%s@" % key
        if placeholder not in text:
            raise PsrError(f"deck template has no {placeholder} placeholder")
        text = text.replace(placeholder, str(value))
    return text


def missing_cells(netlist_text, cells=FROZEN_CELLS):
    """Netlists of the cells that the sign-off netlist does not define.

    Under the regulator's configuration the netlist holds the leaf cells, so the core's
    own file is added; under the drawn core's it holds the extracted core alone, so the
    bias and the divider, which are not drawn, come from their schematics.
    """
    paths = [ROOT / "circuits" / f"{cell}.spice" for cell in cells]
    return ngspice_run.circuits_to_include(netlist_text, paths)


def deck(title, includes, body):
    lines = [title] + [f".include {path}" for path in includes]
    return "\n".join(lines + [body, ""])


def simulate(text, path, purpose):
    """Standard output of one ngspice run, refused when its log holds an error."""
    stdout = ngspice_run.run_deck(text, path, purpose, path.parent)
    # An error inside .control (a vector that cannot be evaluated, a failed measure)
    # leaves the exit status at zero, so the log is searched for it.
    log = path.with_suffix(".log")
    for line in log.read_text().splitlines():
        if line.strip().lower().startswith("error"):
            raise PsrError(f"ngspice reported '{line.strip()}', so {purpose} is not trusted (log in {log})")
    return stdout


# FROZEN CODES
def frozen_value(text, code):
    if not ngspice_run.NUMBER.fullmatch(text):
        raise PsrError(f"frozen code {code} has a garbled value '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise PsrError(f"frozen code {code} has a value that is not finite ('{text}')")
    return value


def parse_frozen(text):
    """Rejection at 1 and 10 MHz for every code, None where M0 leaves its range."""
    results = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(FROZEN_PREFIX) and not FROZEN_SKIPPED.fullmatch(line):
            continue
        measured = FROZEN_MEASURED.fullmatch(line)
        skipped = FROZEN_SKIPPED.fullmatch(line)
        if not measured and not skipped:
            raise PsrError(f"garbled line in the frozen-code output: '{line}'")
        code = int((measured or skipped).group(1))
        if code not in CODES:
            raise PsrError(f"frozen code {code} is outside {CODES[0]}..{CODES[-1]}")
        if code in results:
            raise PsrError(f"frozen code {code} is reported twice")
        if measured:
            results[code] = (frozen_value(measured.group(2), code), frozen_value(measured.group(3), code))
        else:
            results[code] = None

    missing = [str(code) for code in CODES if code not in results]
    if missing:
        raise PsrError(f"the frozen-code output has no line for code {', '.join(missing)}")
    return results


def worst_frozen(results):
    """Largest rejection at each frequency over the in-range codes, and those codes."""
    in_range = sorted(code for code, values in results.items() if values is not None)
    if not in_range:
        raise PsrError("no frozen code keeps M0 between its flags at this load")
    worst_low = max(results[code][0] for code in in_range)
    worst_high = max(results[code][1] for code in in_range)
    return worst_low, worst_high, in_range


def code_lines(results):
    lines = []
    for code in CODES:
        if results[code] is None:
            lines.append(f"frozen code {code} out of range")
        else:
            low, high = results[code]
            lines.append(f"frozen code {code} 1mhz_db {low:.2f} 10mhz_db {high:.2f}")
    return lines


def frozen_figures(results):
    worst_low, worst_high, in_range = worst_frozen(results)
    return [f"frozen_1mhz_db = {worst_low:.3f}",
            f"frozen_10mhz_db = {worst_high:.3f}",
            f"frozen_codes = {len(in_range)}",
            f"frozen_code_low = {in_range[0]}",
            f"frozen_code_high = {in_range[-1]}"]


# LOOP RUNNING
def ripple_db(out_sin, out_cos, in_sin, in_cos):
    """Output over input ripple, from each one's in-phase and quadrature sums."""
    output = out_sin ** 2 + out_cos ** 2
    supply = in_sin ** 2 + in_cos ** 2
    if supply <= 0:
        raise PsrError("the supply ripple sums are zero, so the rejection has no reference")
    if output <= 0:
        raise PsrError("the output ripple sums are zero, so the rejection cannot be read")
    return 10 * math.log10(output / supply)


def loop_report(stdout):
    low = ngspice_run.parse_measurement(stdout, "loop_code_low")
    high = ngspice_run.parse_measurement(stdout, "loop_code_high")
    sums = [ngspice_run.parse_measurement(stdout, name) for name in LOOP_SUMS]
    span = high - low

    lines = [f"loop_code_span = {span:.2f}"]
    if span < STILL_SPAN:
        lines.append(f"loop_code = {round(low)}")
        lines.append(f"loop_1mhz_db = {ripple_db(*sums):.3f}")
    else:
        lines.append(f"the code moved by {span:.2f} steps during the loop-running window, "
                     f"so loop_1mhz_db is not reported")
    lines.append(f"cpu_s = {cpu_time.analysis_seconds(stdout):.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lynx-rail supply rejection, frozen codes and loop running")
    parser.add_argument("--frozen-only", action="store_true",
                        help="AC at every frozen code only, without the loop-running transient")
    args = parser.parse_args(argv)

    header = require_env("SIGNOFF_HEADER")
    netlist = require_env("SIGNOFF_NETLIST")
    workdir = Path(require_env("SIGNOFF_DIR")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    load = {"iload": row_value("SIGNOFF_ILOAD"), "cload": row_value("SIGNOFF_CLOAD")}

    # FROZEN CODES, AC
    body = fill(FROZEN_TEMPLATE.read_text(), {**load, "root": ROOT})
    extra = missing_cells(Path(netlist).read_text())
    text = deck("* Lynx-rail supply rejection at every frozen code", [header, netlist, *extra], body)
    stdout = simulate(text, workdir / "psr_frozen.cir", "the frozen-code rejection")
    results = parse_frozen(stdout)
    for line in code_lines(results) + frozen_figures(results):
        print(line, flush=True)
    if args.frozen_only:
        return 0

    # LOOP RUNNING, TRANSIENT
    body = fill(LOOP_TEMPLATE.read_text(), {**load, "root": ROOT})
    circuits = ngspice_run.circuits_to_include(Path(netlist).read_text(), [CORE, RAIL, SHIFTER])
    text = deck("* Lynx-rail supply rejection with the loop running", [header, netlist, *circuits], body)
    stdout = simulate(text, workdir / "psr_loop.cir", "the loop-running rejection")
    for line in loop_report(stdout):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PsrError, ngspice_run.NgspiceError, cpu_time.CpuTimeError, OSError) as error:
        print(f"psr_bench: {error}", file=sys.stderr)
        sys.exit(1)
