import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_time  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  1.00000e-06
vout_min            =  1.301000e+00 at=  1.360720e-06
Total analysis time (seconds) = 143.873
"""


def test_reads_the_analysis_time():
    assert cpu_time.analysis_seconds(LOG) == pytest.approx(143.873)


def test_takes_the_last_total():
    text = LOG.replace("143.873", "12.5") + "Total analysis time (seconds) = 301.25\n"
    assert cpu_time.analysis_seconds(text) == pytest.approx(301.25)


def test_missing_line_fails():
    with pytest.raises(cpu_time.CpuTimeError, match="no 'Total analysis time'"):
        cpu_time.analysis_seconds("Total elapsed time (seconds) = 3.1\n")


def test_garbled_value_fails():
    with pytest.raises(cpu_time.CpuTimeError, match="garbled"):
        cpu_time.analysis_seconds("Total analysis time (seconds) = 14x.8\n")


def test_command_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_time.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "cpu_s = 143.9"


def test_command_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_time.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "run.log" in result.stderr
