import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ngspice_run  # noqa: E402
from ngspice_run import NgspiceError  # noqa: E402

# 1.2 V with 0.3 V of 1 MHz sine through a 3k/1k divider: a mean of 0.3 V over whole
# periods and a peak of 0.375 V at b.
KNOWN_DECK = """* known answer
V1 a 0 sin(1.2 0.3 1meg)
R1 a b 3k
R2 b 0 1k
.tran 2n 4u
.meas tran vb_avg avg v(b) from=1u to=3u
.meas tran vb_max max v(b)
.end
"""


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# MEASUREMENT PARSING
@pytest.mark.parametrize("text", [
    "vout_avg = 1.3512",
    "vout_avg            =  1.351200e+00",
    "vout_avg            =  1.351200e+00 from=  2.000000e-06 to=  4.000000e-06",
    "VOUT_AVG=1.3512\n",
    "noise line\n  vout_avg = 1.3512\nvout_avg = 1.3512e0\n",
])
def test_measurement_forms_are_accepted(text):
    assert ngspice_run.parse_measurement(text, "vout_avg") == pytest.approx(1.3512)


def test_measurement_is_told_from_others_by_name():
    text = "vout_max = 1.4100\nvout_avg = 1.3512\nvout_avg_x = 9\nvout = 1.35\n"
    assert ngspice_run.parse_measurement(text, "vout_avg") == pytest.approx(1.3512)
    assert ngspice_run.parse_measurement(text, "vout_max") == pytest.approx(1.41)


def test_missing_measurement_fails():
    with pytest.raises(NgspiceError, match="vout_avg is missing"):
        ngspice_run.parse_measurement("vout_max = 1.3512\nvout = 1.35\n", "vout_avg")


@pytest.mark.parametrize("text", [
    "vout_avg = failed",
    "vout_avg = 1.35.12",
    "vout_avg =",
    "vout_avg = nan",
    "vout_avg = 1.3512 from= 2e-6 to= garbage",
    "vout_avg = 1.3512 from= 2e-6",
])
def test_garbled_measurement_fails(text):
    with pytest.raises(NgspiceError, match="vout_avg"):
        ngspice_run.parse_measurement(text, "vout_avg")


@pytest.mark.parametrize("first, second", [("1.3512", "1.3498"), ("1.3498", "1.3512")])
def test_repeated_measurement_with_different_values_fails(first, second):
    text = f"vout_avg = {first}\nvout_avg = {second}\n"
    with pytest.raises(NgspiceError, match=rf"vout_avg is printed with different values \({first}, {second}\)"):
        ngspice_run.parse_measurement(text, "vout_avg")


@pytest.mark.parametrize("start, stop", [("2.000000e-08", "1.000000e-08"), ("1.000000e-08", "1.000000e-08")])
def test_empty_average_window_fails(start, stop):
    text = f"vout_avg = 0.000000e+00 from= {start} to= {stop}"
    with pytest.raises(NgspiceError, match="empty window"):
        ngspice_run.parse_measurement(text, "vout_avg")


def test_window_in_order_is_accepted():
    text = "vout_avg = 1.3 from= 1.000000e-08 to= 2.000000e-08"
    assert ngspice_run.parse_measurement(text, "vout_avg") == pytest.approx(1.3)


# KIT
def test_kit_library_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert ngspice_run.kit_library() == tmp_path / "nokit" / "sky130A/libs.tech/combined/sky130.lib.spice"


def test_kit_library_default_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert ngspice_run.kit_library() == Path(ngspice_run.DEFAULT_PDK_ROOT) / ngspice_run.KIT_LIBRARY


def test_kit_library_is_in_the_kit():
    assert ngspice_run.kit_library().is_file(), "the sky130A kit is not under $PDK_ROOT"


# NGSPICE
def test_known_answer(tmp_path):
    needs_ngspice()
    deck = tmp_path / "known.cir"
    assert ngspice_run.run_ngspice(KNOWN_DECK, deck, "vb_avg") == pytest.approx(0.3, abs=1e-3)
    stdout = ngspice_run.run_deck(KNOWN_DECK, deck, "the peak")
    assert ngspice_run.parse_measurement(stdout, "vb_max") == pytest.approx(0.375, abs=1e-3)
    assert deck.read_text() == KNOWN_DECK
    assert "vb_avg" in deck.with_suffix(".log").read_text()


def test_relative_deck_path_runs_in_another_folder(tmp_path, monkeypatch):
    needs_ngspice()
    monkeypatch.chdir(tmp_path)
    (tmp_path / "other").mkdir()
    value = ngspice_run.run_ngspice(KNOWN_DECK, "relative.cir", "vb_avg", cwd=tmp_path / "other")
    assert value == pytest.approx(0.3, abs=1e-3)
    assert (tmp_path / "relative.log").is_file()


def test_ngspice_failure_names_the_measurement(tmp_path):
    needs_ngspice()
    deck = "* broken\nV1 a 0 1\nX1 a 0 no_such_block\n.tran 1n 10n\n.end\n"
    with pytest.raises(NgspiceError, match="vout_avg"):
        ngspice_run.run_ngspice(deck, tmp_path / "broken.cir", "vout_avg")


def test_missing_include_fails(tmp_path):
    needs_ngspice()
    deck = f"* missing include\n.include {tmp_path / 'absent.spice'}\n" + KNOWN_DECK.split("\n", 1)[1]
    with pytest.raises(NgspiceError, match=r"vb_avg.*log in"):
        ngspice_run.run_ngspice(deck, tmp_path / "missing.cir", "vb_avg")


def test_missing_measurement_from_ngspice_fails(tmp_path):
    needs_ngspice()
    deck_path = tmp_path / "no_average.cir"
    with pytest.raises(NgspiceError, match=r"vout_avg is missing .*\(deck .*no_average\.cir, log in .*no_average\.log\)"):
        ngspice_run.run_ngspice(KNOWN_DECK, deck_path, "vout_avg")


def test_ngspice_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice cannot be started .* so vb_avg is not measured"):
        ngspice_run.run_ngspice(KNOWN_DECK, tmp_path / "known.cir", "vb_avg")


def test_timeout_fails(tmp_path, monkeypatch):
    needs_ngspice()
    monkeypatch.setattr(ngspice_run, "NGSPICE_TIMEOUT", 0.001)
    with pytest.raises(NgspiceError, match="ngspice timed out on .*known.cir, so vb_avg is not measured"):
        ngspice_run.run_ngspice(KNOWN_DECK, tmp_path / "known.cir", "vb_avg")


def test_fatal_marker_in_a_clean_exit_fails(tmp_path):
    needs_ngspice()
    # ngspice exits cleanly, but its output carries a marker, in other case, that voids the run
    deck = ("* marker\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n"
            "echo Simulation Interrupted by the bench\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match=r"ngspice reported 'simulation interrupted' on .*marker.cir, "
                                           r"so v\(a\) is not trusted"):
        ngspice_run.run_ngspice(deck, tmp_path / "marker.cir", "v(a)")


def test_extracted_cell_keeps_its_schematic_out(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt lynx_core VDD VSS\nxpower VDD VSS power_stage\n.ends\n")
    rail = tmp_path / "rail.spice"
    rail.write_text(".subckt lynx_rail VDD VSS\n.ends\n")
    netlist = "* extracted\n.SUBCKT lynx_core VDD VSS\n.ends lynx_core\n"
    assert ngspice_run.circuits_to_include(netlist, [core, rail]) == [rail]


def test_leaf_netlist_takes_every_circuit(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt lynx_core VDD VSS\n.ends\n")
    netlist = ".subckt power_stage VDD VSS\n.ends\n"
    assert ngspice_run.circuits_to_include(netlist, [core]) == [core]
