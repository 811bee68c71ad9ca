import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import lynx_trim  # noqa: E402
import regulation_bench  # noqa: E402

HEADER = """* ss_cold
.param MC_MM_SWITCH=0
.include /kit/models.spice
.option seed=1
.temp -20
.param vdd=1.62
"""


def test_typical_header_moves_supply_and_temperature():
    text = regulation_bench.typical_header(HEADER)
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert "-20" not in text and "1.62" not in text
    assert ".include /kit/models.spice" in text


def test_typical_header_keeps_the_rest_in_order():
    text = regulation_bench.typical_header(HEADER)
    assert text.splitlines()[:4] == HEADER.splitlines()[:4]


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp -20\n", ""),
    HEADER.replace(".param vdd=1.62\n", ""),
    HEADER + ".param vdd=1.98\n",
])
def test_typical_header_refuses_a_header_it_cannot_read(broken):
    with pytest.raises(lynx_trim.TrimError, match="exactly one"):
        regulation_bench.typical_header(broken)
