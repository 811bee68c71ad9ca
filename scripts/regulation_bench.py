#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu_time  # noqa: E402
import lynx_trim as trim  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_FRAGMENT = ROOT / "benches" / "trim_dc.cir"
SEQUENCE = ROOT / "benches" / "regulation.cir"
CIRCUITS = [ROOT / "circuits" / "lynx_core.spice", ROOT / "circuits" / "lynx_rail.spice",
            ROOT / "circuits" / "shifter_cosim.spice"]
LOAD_WINDOWS = ("vout_light", "vout_mid", "vout_heavy")


def typical_header(text):
    """The corner's header at 1.8 V and 27 C, where the production trim is found."""
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", ".temp 27", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", ".param vdd=1.8", text, flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise trim.TrimError("the header does not hold exactly one .temp and one .param vdd line")
    return text


def main():
    header = Path(trim.require_env("SIGNOFF_HEADER"))
    netlist = trim.require_env("SIGNOFF_NETLIST")
    workdir = Path(trim.require_env("SIGNOFF_DIR"))

    # TRIM CODE AT 1.8 V AND 27 C
    typical = workdir / "typical_header.spice"
    typical.write_text(typical_header(header.read_text()))
    deck = trim.dc_deck(typical, netlist, CIRCUITS[0], TRIM_FRAGMENT.read_text(), trim.NOMINAL_CODE)
    nominal = ngspice_run.run_ngspice(deck, workdir / "regulation_trim.cir", trim.DC_MEASUREMENT, workdir)
    code = trim.trim_code(nominal)
    if not trim.code_in_range(code):
        raise trim.TrimError(f"part rejected at 1.8 V and 27 C, code {code} is outside "
                             f"{trim.CODE_MIN}..{trim.CODE_MAX}")

    # LOAD SEQUENCE AT THE CORNER
    body = trim.fill_code(SEQUENCE.read_text(), code).replace("@root@", str(ROOT))
    lines = ["* Lynx-rail regulation with the code kept", f".include {header}", f".include {netlist}"]
    lines += [f".include {circuit}" for circuit in ngspice_run.circuits_to_include(Path(netlist).read_text(), CIRCUITS)]
    stdout = ngspice_run.run_deck("\n".join(lines + [body, ""]), workdir / "regulation.cir",
                                  "the mean output", workdir)
    means = [ngspice_run.parse_measurement(stdout, name) for name in LOAD_WINDOWS]
    step_peak = ngspice_run.parse_measurement(stdout, "step_vout_max")

    print(f"trim_code = {code}")
    for mean in means:
        print(f"vout_mean = {mean:.5f}")
    print(f"step_vout_max = {step_peak:.5f}")
    print(f"cpu_s = {cpu_time.analysis_seconds(stdout):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimError, ngspice_run.NgspiceError, cpu_time.CpuTimeError, OSError) as error:
        print(f"regulation_bench: {error}", file=sys.stderr)
        sys.exit(1)
