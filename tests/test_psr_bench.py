import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import psr_bench  # noqa: E402
from psr_bench import PsrError  # noqa: E402


def frozen_output(measured, echo_noise=True):
    """ngspice output with a line for every code, measured ones given as {code: (low, high)}."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] if echo_noise else []
    for code in range(17):
        if code in measured:
            low, high = measured[code]
            lines.append(f"frozen code {code} 1mhz_db {low} 10mhz_db {high}")
        else:
            lines.append(f"frozen code {code} out of range ceil 1.8 floor 7.49456E-07")
    return "\n".join(lines) + "\n"


# WORST OVER CODES
@pytest.mark.parametrize("measured", [
    {7: (-22.6, -3.45), 8: (-13.7, -9.1)},
    {7: (-13.7, -9.1), 8: (-22.6, -3.45)},
])
def test_worst_is_the_largest_at_each_frequency(measured):
    low, high, codes = psr_bench.worst_frozen(psr_bench.parse_frozen(frozen_output(measured)))
    assert low == pytest.approx(-13.7)
    assert high == pytest.approx(-3.45)
    assert codes == [7, 8]


def test_figures_name_the_range_of_codes():
    results = psr_bench.parse_frozen(frozen_output({3: (-30, -25), 4: (-28.5, -26), 9: (-29, -24.25)}))
    assert psr_bench.frozen_figures(results) == [
        "frozen_1mhz_db = -28.500",
        "frozen_10mhz_db = -24.250",
        "frozen_codes = 3",
        "frozen_code_low = 3",
        "frozen_code_high = 9",
    ]


def test_codes_are_reported_in_order():
    results = psr_bench.parse_frozen(frozen_output({1: (-18.95, -23.47)}))
    lines = psr_bench.code_lines(results)
    assert len(lines) == 17
    assert lines[0] == "frozen code 0 out of range"
    assert lines[1] == "frozen code 1 1mhz_db -18.95 10mhz_db -23.47"


def test_ngspice_number_forms_are_read():
    results = psr_bench.parse_frozen(frozen_output({5: ("-2.26417E+01", "-3.4e0")}))
    assert results[5] == (pytest.approx(-22.6417), pytest.approx(-3.4))


# FAILURES
def test_no_code_in_range_fails():
    results = psr_bench.parse_frozen(frozen_output({}))
    with pytest.raises(PsrError, match="no frozen code"):
        psr_bench.frozen_figures(results)


@pytest.mark.parametrize("line", [
    "frozen code 7 1mhz_db  10mhz_db ",
    "frozen code 7 1mhz_db -22.6",
    "frozen code 7 1mhz_db -2x.6 10mhz_db -3.4",
    "frozen code 7 1mhz_db nan 10mhz_db -3.4",
    "frozen code 7 1mhz_db -22.6 10mhz_db -inf",
    "frozen code seven 1mhz_db -22.6 10mhz_db -3.4",
    "frozen code 7",
])
def test_garbled_code_line_fails(line):
    text = frozen_output({}).replace("frozen code 7 out of range ceil 1.8 floor 7.49456E-07", line)
    assert line in text
    with pytest.raises(PsrError, match="frozen code 7|garbled"):
        psr_bench.parse_frozen(text)


def test_missing_code_line_fails():
    text = frozen_output({7: (-22.6, -3.45), 8: (-21.2, -1.9)})
    text = text.replace("frozen code 8 1mhz_db -21.2 10mhz_db -1.9\n", "")
    with pytest.raises(PsrError, match="no line for code 8"):
        psr_bench.parse_frozen(text)


def test_empty_output_fails():
    with pytest.raises(PsrError, match="no line for code 0, 1, 2"):
        psr_bench.parse_frozen("Total analysis time (seconds) = 3.1\n")


@pytest.mark.parametrize("extra", [
    "frozen code 7 1mhz_db -20.0 10mhz_db -1.0",
    "frozen code 17 1mhz_db -20.0 10mhz_db -1.0",
])
def test_repeated_or_unknown_code_fails(extra):
    text = frozen_output({7: (-22.6, -3.45)}) + extra + "\n"
    with pytest.raises(PsrError, match="twice|outside"):
        psr_bench.parse_frozen(text)


# RIPPLE ARITHMETIC
def test_known_rejection():
    # output amplitude 0.5 against 5, so a tenth in amplitude
    assert psr_bench.ripple_db(0.3, 0.4, 5.0, 0.0) == pytest.approx(-20.0)


def test_rejection_does_not_depend_on_phase():
    angle = 1.1
    rotated = psr_bench.ripple_db(math.cos(angle), math.sin(angle), 0.0, -2.0)
    assert rotated == pytest.approx(20 * math.log10(0.5))


@pytest.mark.parametrize("sums", [(0.3, 0.4, 0.0, 0.0), (0.0, 0.0, 5.0, 0.0)])
def test_zero_sums_fail(sums):
    with pytest.raises(PsrError, match="zero"):
        psr_bench.ripple_db(*sums)


# LOOP-RUNNING REPORT
LOOP_OUTPUT = """loop_code_low       =  3.010000e+00 from=  7.000000e-06 to=  9.000000e-06
loop_code_high      =  {high} from=  7.000000e-06 to=  9.000000e-06
loop_out_sin        =  3.000000e-09 from=  7.000000e-06 to=  9.000000e-06
loop_out_cos        =  4.000000e-09 from=  7.000000e-06 to=  9.000000e-06
loop_in_sin         =  5.000000e-08 from=  7.000000e-06 to=  9.000000e-06
loop_in_cos         =  0.000000e+00 from=  7.000000e-06 to=  9.000000e-06
Total analysis time (seconds) = 212.4
"""


def test_still_code_gives_the_figure():
    lines = psr_bench.loop_report(LOOP_OUTPUT.format(high="3.120000e+00"))
    assert lines == ["loop_code_span = 0.11", "loop_code = 3", "loop_1mhz_db = -20.000", "cpu_s = 212.4"]


def test_moving_code_gives_no_figure():
    lines = psr_bench.loop_report(LOOP_OUTPUT.format(high="4.020000e+00"))
    assert lines[0] == "loop_code_span = 1.01"
    assert not any(line.startswith("loop_1mhz_db") for line in lines)
    assert any("not reported" in line for line in lines)
    assert lines[-1] == "cpu_s = 212.4"


def test_missing_sum_fails():
    text = LOOP_OUTPUT.format(high="3.1").replace("loop_in_cos", "loop_in_cas")
    with pytest.raises(psr_bench.ngspice_run.NgspiceError, match="loop_in_cos is missing"):
        psr_bench.loop_report(text)


# DECK TEMPLATES
def test_missing_placeholder_fails():
    with pytest.raises(PsrError, match="@cload@"):
        psr_bench.fill("iload vout 0 @iload@\n", {"iload": "10m", "cload": "500p"})


def test_templates_take_the_row_and_the_root():
    frozen = psr_bench.fill(psr_bench.FROZEN_TEMPLATE.read_text(),
                            {"iload": "10m", "cload": "500p", "root": "/project"})
    loop = psr_bench.fill(psr_bench.LOOP_TEMPLATE.read_text(),
                          {"iload": "0.5m", "cload": "500p", "root": "/project"})
    assert "iload vout 0 10m" in frozen and "cload vout 0 500p" in frozen
    assert "iload vout 0 0.5m" in loop and 'simulation="/project/build/' in loop
    assert ".include /project/benches/frozen_core.inc" in frozen


def test_shared_loop_reports_a_skipped_code():
    text = frozen_output({7: (-22.6, -3.45)}).replace(
        "frozen code 8 out of range ceil 1.8 floor 7.49456E-07", "code 8 out of range ceil 1.8 floor 7.49456E-07")
    results = psr_bench.parse_frozen(text)
    assert results[8] is None and results[7] == (-22.6, -3.45)



def test_shared_loop_reports_a_code_above_floor_without_simulating_it():
    text = frozen_output({7: (-22.6, -3.45)}).replace(
        "frozen code 9 out of range ceil 1.8 floor 7.49456E-07",
        "code 9 out of range (not simulated, FLOOR was high at code 8)")
    results = psr_bench.parse_frozen(text)
    assert results[9] is None and results[7] == (-22.6, -3.45)

# NGSPICE LOG
def test_error_inside_control_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = "* vector error\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nothere[0]\necho done\n.endc\n.end\n"
    with pytest.raises(PsrError, match="ngspice reported 'Error"):
        psr_bench.simulate(text, tmp_path / "vector_error.cir", "the test figure")


# COMMAND
@pytest.mark.parametrize("missing", ["SIGNOFF_ILOAD", "SIGNOFF_HEADER"])
def test_command_fails_without_its_environment(tmp_path, missing):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_ILOAD": "10m", "SIGNOFF_CLOAD": "500p"}
    del env[missing]
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "psr_bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert missing in result.stderr


def test_command_refuses_a_load_that_is_not_a_value(tmp_path):
    env = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_ILOAD": "10 mA", "SIGNOFF_CLOAD": "500p"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "psr_bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a SPICE value" in result.stderr


def test_leaf_netlist_takes_the_core_file():
    text = (".subckt power_stage VDD\n.ends\n.subckt bias VDD\n.ends\n.SUBCKT divider VDD\n.ends\n"
            ".subckt vint_clamp VDD\n.ends\n")
    assert [path.name for path in psr_bench.missing_cells(text)] == ["lynx_core.spice"]


def test_extracted_core_takes_bias_divider_and_clamp():
    text = "* extracted\n.subckt lynx_core VDD VSS VOUT\n.ends lynx_core\n"
    assert [path.name for path in psr_bench.missing_cells(text)] == ["bias.spice", "divider.spice", "vint_clamp.spice"]
