import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

# Three fingers of one device (the middle one drawn with drain and source the other way
# round), one finger of another gate, a resistor and two capacitors on one pair of nets.
EXTRACTED = """* core, extracted by Magic
.subckt core VDD VOUT VG VSS
X0 VOUT VG VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.15
X1 VDD VG VOUT VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=0.5 l=0.15
X2 VOUT VG VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.5 ps=4
+ w=0.5 l=0.15
X3 VOUT VSS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.15
X4 VOUT VSS sky130_fd_pr__res_high_po w=0.69 l=82
C0 VOUT VG 1.5f
C1 VG VOUT 0.5f
C2 VSS VSS 1f
.ends core
"""


def merged_cards(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XC"]


def test_fingers_become_one_instance():
    text, count = merge_fingers.merge(EXTRACTED)
    assert count == 2
    devices = [fields for fields in merged_cards(text) if fields[0].startswith("X") and "fet" in fields[5]]
    assert len(devices) == 2
    first = dict(field.split("=") for field in devices[0][6:])
    assert devices[0][1:6] == ["VDD", "VG", "VOUT", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert first["m"] == "3" and first["mult"] == "3"
    # VDD sorts first, so it is the drain, and each finger's VDD side gives its ad
    assert float(first["ad"]) == pytest.approx((0.2 + 0.2 + 0.5) / 3)
    assert float(first["as"]) == pytest.approx(0.1)
    assert float(first["pd"]) == pytest.approx((2 + 2 + 4) / 3, rel=1e-5)
    assert float(first["ps"]) == pytest.approx(1)


def test_single_finger_keeps_no_multiplier():
    text, _ = merge_fingers.merge(EXTRACTED)
    single = [line for line in text.splitlines() if " VSS " in line and "fet" in line]
    assert len(single) == 1 and " m=" not in single[0]


def test_capacitors_on_one_pair_add_up():
    text, _ = merge_fingers.merge(EXTRACTED)
    capacitors = [fields for fields in merged_cards(text) if fields[0].startswith("C")]
    assert len(capacitors) == 1
    assert float(capacitors[0][3]) == pytest.approx(2e-15)


def test_other_cards_pass_unchanged():
    text, _ = merge_fingers.merge(EXTRACTED)
    lines = text.splitlines()
    assert "X4 VOUT VSS sky130_fd_pr__res_high_po w=0.69 l=82" in lines
    assert lines[0] == "* core, extracted by Magic"
    assert lines[-1] == ".ends core"


def test_finger_without_its_areas_fails():
    with pytest.raises(MergeError, match="X9 has no ad, as, pd, ps"):
        merge_fingers.merge("X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_garbled_value_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 ad=x as=1 pd=1 ps=1 w=1 l=0.15\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr
    assert not (tmp_path / "out.spice").exists()
