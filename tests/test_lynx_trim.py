import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "lynx_trim.py"
sys.path.insert(0, str(ROOT / "scripts"))

import lynx_trim  # noqa: E402
import ngspice_run  # noqa: E402

FIGURE = re.compile(r"^\s*[A-Za-z_][\w.()]*\s*=\s*\S+")


def model_part(nominal_vout):
    """Measurement of an ideal part whose amplifier holds VFB at VREF plus an offset."""
    calls = []

    def measure(code):
        calls.append(code)
        return lynx_trim.predicted_vout(nominal_vout, code)

    measure.calls = calls
    return measure


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# RULE
def test_known_offset_gives_known_code():
    assert 270 * 1.3611 / 1.35 - 254 == pytest.approx(18.22)
    assert lynx_trim.trim_code(1.3611) == 18


def test_nominal_part_keeps_code_16():
    assert lynx_trim.trim_code(1.35) == 16


@pytest.mark.parametrize("order", [(1.3611, 1.3390), (1.3390, 1.3611)])
def test_offsets_on_either_side_in_both_orders(order):
    expected = {1.3611: 18, 1.3390: 14}
    for nominal in order:
        part = model_part(nominal)
        result = lynx_trim.trim_part(part)
        assert result.code == expected[nominal]
        assert part.calls == [16, expected[nominal]]
        assert result.passed, result.reason
        assert abs(result.trimmed_error_mv) <= 2.6


def test_rounding_to_nearest_code():
    # One code step moves Vout by about 5 mV, so the nearest code leaves at most half a step.
    for offset_mv in range(-70, 71, 7):
        result = lynx_trim.trim_part(model_part(1.35 + offset_mv * 1e-3))
        assert result.passed, result.reason
        assert abs(result.trimmed_error_mv) <= 2.7


@pytest.mark.parametrize("nominal, code", [(1.45, 36), (1.25, -4)])
def test_code_out_of_range_is_rejected(nominal, code):
    part = model_part(nominal)
    result = lynx_trim.trim_part(part)
    assert not result.passed
    assert result.code == code
    assert "outside 0..31" in result.reason
    assert part.calls == [16]
    assert result.trimmed_vout is None


def test_failed_verify_is_rejected():
    def measure(code):
        return 1.3611 if code == 16 else 1.3650

    result = lynx_trim.trim_part(measure)
    assert not result.passed
    assert result.code == 18
    assert "verified error" in result.reason
    assert "+15.00 mV" in result.reason


def test_fill_code_sets_bits_msb_last():
    template = "a @trim0@ b @trim1@ c @trim2@ d @trim3@ e @trim4@ {vdd}"
    assert lynx_trim.fill_code(template, 18) == "a 0 b 1 c 0 d 0 e 1 {vdd}"


def test_template_without_placeholder_fails():
    with pytest.raises(lynx_trim.TrimError, match="@trim4@"):
        lynx_trim.fill_code("@trim0@ @trim1@ @trim2@ @trim3@", 3)


# NGSPICE FAILURES
def test_missing_measurement_from_ngspice_fails(tmp_path):
    needs_ngspice()
    template = ("* no average\nV1 a 0 @trim0@\nR1 a 0 1k\nVx x 0 @trim1@\nVy y 0 @trim2@\n"
                "Vz z 0 @trim3@\nVw w 0 @trim4@\n.tran 1n 10n\n"
                ".meas tran vout_max max v(a)\n.end\n")
    with pytest.raises(ngspice_run.NgspiceError, match="vout_avg is missing"):
        lynx_trim.trim_part(lynx_trim.tester_measure(template, tmp_path, tmp_path))


# END TO END
def test_tester_stand_in_end_to_end(tmp_path):
    needs_ngspice()
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "tester", "--template", str(CASES / "trim_tester_standin.cir"),
         "--workdir", str(tmp_path)],
        capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "code: 18" in result.stdout
    assert "bin: pass" in result.stdout
    untrimmed = float(re.search(r"untrimmed: (\S+) V", result.stdout).group(1))
    verified = float(re.search(r"verified: (\S+) V", result.stdout).group(1))
    assert untrimmed == pytest.approx(1.209 * 304 / 270, abs=1e-3)
    assert verified == pytest.approx(1.209 * 304 / 272, abs=1e-3)


def write_header(folder):
    header = folder / "header.spice"
    header.write_text(f".lib {ngspice_run.kit_library()} tt\n.temp 27\n.option seed=7\n.param vdd=1.8\n")
    return header


def test_dc_form_prints_two_figures(tmp_path):
    needs_ngspice()
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(write_header(tmp_path)),
                       SIGNOFF_NETLIST=str(ROOT / "circuits" / "divider.spice"),
                       SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "dc", "--fragment", str(CASES / "trim_dc_fragment.cir"),
         "--circuit", str(CASES / "trim_dc_standin.spice")],
        capture_output=True, text=True, timeout=900, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = result.stdout.splitlines()
    assert [line.split("=")[0].strip() for line in lines] == ["untrimmed_error_mv", "trimmed_error_mv"]
    assert not [line for line in result.stderr.splitlines() if FIGURE.match(line)]
    untrimmed = float(lines[0].split("=")[1])
    trimmed = float(lines[1].split("=")[1])
    assert untrimmed == pytest.approx((1.188 * 304 / 270 - 1.35) * 1e3, abs=0.5)
    assert trimmed == pytest.approx((1.188 * 304 / 268 - 1.35) * 1e3, abs=0.5)
    assert (tmp_path / "work" / "trim_dc_code14.cir").is_file()


def test_dc_form_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "dc", "--fragment", str(CASES / "trim_dc_fragment.cir")],
        capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr


def test_tester_with_a_missing_kit_fails(tmp_path):
    needs_ngspice()
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "tester", "--template", str(CASES / "trim_tester_standin.cir"),
         "--workdir", str(tmp_path / "work")],
        capture_output=True, text=True, timeout=300, env=environment)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    assert result.stderr.startswith("lynx_trim: ngspice exited with status")
    assert "vout_avg" in result.stderr
    deck = (tmp_path / "work" / "tester_code16.cir").read_text()
    assert f".lib {tmp_path / 'nokit'}/sky130A/" in deck
    assert "@kit@" not in deck


def test_tester_with_a_relative_workdir(tmp_path):
    needs_ngspice()
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "tester", "--template", str(CASES / "trim_tester_standin.cir"),
         "--workdir", "work"],
        cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "code: 18" in result.stdout
    assert (tmp_path / "work" / "tester_code16.cir").is_file()
