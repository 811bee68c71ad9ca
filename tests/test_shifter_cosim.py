import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "shifter_cosim.sp"
LIBRARY = ROOT / "build" / "shifter" / "lynx_shifter_cosim.so"
HOLDOFF = 32
PACE = 16
SAMPLES = 333  # one every 10 ns from 0 to 3320 ns
SEGMENTS = 16

SAMPLE_LINE = re.compile(r"^sample (\d+) code (\S+)\s*$")
FAILURE_TEXT = ("Cannot open", "failed to load", "Error", "can't find model")


def decode(value):
    """Return the number of segments on, or raise if the code is not a thermometer."""
    count = round(value)
    if abs(value - count) > 1e-6 or count < 0 or count & (count + 1):
        raise ValueError(f"not a thermometer code: {value}")
    return count.bit_length()


def parse_trace(text):
    values = {}
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line.strip())
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(SAMPLES)):
        raise ValueError(f"expected samples 0 to {SAMPLES - 1}, found {len(values)}")
    return [decode(values[index]) for index in range(SAMPLES)]


@pytest.fixture(scope="module")
def counts(tmp_path_factory):
    build = subprocess.run(
        ["make", "-C", str(ROOT), "shifter", f"HOLDOFF={HOLDOFF}", f"PACE={PACE}"],
        capture_output=True, text=True, timeout=600,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file(), f"make did not produce {LIBRARY}"

    # d_cosim model
    work = tmp_path_factory.mktemp("shifter_cosim")
    model = work / "shifter_model.sp"
    model.write_text(f'.model shifter_logic d_cosim simulation="{LIBRARY}" delay=300p\n')

    run = subprocess.run(
        ["ngspice", "-b", str(DECK), str(model)],
        capture_output=True, text=True, timeout=300, cwd=work,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    for text in FAILURE_TEXT:
        assert text not in output, output
    return parse_trace(output)


def after(counts, edge):
    """Segments on after clock edge `edge` (sample edge + 1 is 5 ns later)."""
    return counts[edge + 1]


def moves(counts, first, last):
    """(edge, segments) for every change of the code at edges first to last."""
    return [(edge, after(counts, edge)) for edge in range(first, last + 1)
            if after(counts, edge) != after(counts, edge - 1)]


# DECODING
def test_decode_accepts_thermometer_codes():
    assert decode(0.0) == 0
    assert decode(1.0) == 1
    assert decode(65535.0) == 16


@pytest.mark.parametrize("value", [2.0, 5.0, 65534.0, 0.5, -1.0])
def test_decode_rejects_other_codes(value):
    with pytest.raises(ValueError):
        decode(value)


def test_parse_rejects_missing_samples():
    text = "\n".join(f"sample {index} code 0" for index in range(SAMPLES - 1))
    with pytest.raises(ValueError):
        parse_trace(text)


# SHIFTER BEHAVIOUR
def test_one_step_per_edge_at_most(counts):
    steps = [abs(after(counts, edge) - after(counts, edge - 1)) for edge in range(1, SAMPLES - 1)]
    assert max(steps[:309]) == 1 and max(steps[310:]) == 1  # edge 310 sees the reset


def test_reset_to_zero(counts):
    assert counts[:6] == [0] * 6
    assert after(counts, 309) == 4

    # rst_n falls at 3106 ns and sample 311 is taken at 3110 ns, before the next edge.
    assert counts[311] == 0

    # low is asserted during reset and ignored
    assert moves(counts, 311, 320) == []


def test_reset_clears_holdoff(counts):
    # The last remove was at edge 298, so an add at 321 is legal only after a reset.
    assert moves(counts, 321, 330) == [(321, 1), (322, 2)]


def test_adds_on_low(counts):
    assert moves(counts, 5, 20) == [(edge, edge - 4) for edge in range(5, 21)]


def test_saturates_at_full_code(counts):
    assert [after(counts, edge) for edge in range(20, 25)] == [SEGMENTS] * 5


def test_reversal_holdoff_blocks_remove(counts):
    assert moves(counts, 21, 31) == []


def test_high_with_floor_overrides_add_holdoff(counts):
    assert moves(counts, 32, 36) == [(32, 15), (33, 14), (34, 13), (35, 12), (36, 11)]


def test_holdoff_restarts_after_override(counts):
    assert moves(counts, 37, 43) == []


def test_low_with_ceil_overrides_remove_holdoff(counts):
    assert moves(counts, 44, 45) == [(44, 12), (45, 13)]


def test_hold_on_add_and_remove(counts):
    assert moves(counts, 46, 50) == []


def test_freeze(counts):
    assert moves(counts, 51, 56) == []
    assert moves(counts, 57, 58) == [(57, 14), (58, 15)]


def test_holdoff_length_and_removes_on_high(counts):
    # last add at edge 58
    first_remove = 58 + HOLDOFF + 1
    assert moves(counts, 59, first_remove - 1) == []
    assert moves(counts, first_remove, first_remove + 14) == [
        (first_remove + step, 14 - step) for step in range(15)
    ]


def test_saturates_at_zero(counts):
    assert [after(counts, edge) for edge in range(105, 111)] == [0] * 6


def test_ceil_alone_is_paced(counts):
    # Window adds at 190 to 192 are not paced, and restart the pace timer.
    assert moves(counts, 111, 249) == [
        (140, 1), (140 + PACE, 2), (140 + 2 * PACE, 3), (140 + 3 * PACE, 4),
        (190, 5), (191, 6), (192, 7), (192 + PACE, 8),
    ]


def test_floor_alone_is_paced(counts):
    assert moves(counts, 250, 309) == [
        (250, 7), (250 + PACE, 6), (250 + 2 * PACE, 5), (250 + 3 * PACE, 4),
    ]
