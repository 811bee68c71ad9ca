import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "shifter_cosim.sp"
LIBRARY = ROOT / "build" / "shifter" / "lynx_shifter_cosim.so"
HOLDOFF = 16
PACE = 16
STRIDE = 4
SAMPLES = 551  # one every 10 ns from 0 to 5500 ns
SEGMENTS = 16
RESET_FALLS = (373, 380)  # rst_n falls 1 ns after these edges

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
        ["make", "-C", str(ROOT), "shifter",
         f"HOLDOFF={HOLDOFF}", f"PACE={PACE}", f"STRIDE={STRIDE}"],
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


def stretches():
    """(first, last) edges of each run free of a reset."""
    bounds = [0, *RESET_FALLS, SAMPLES - 2]
    return [(bounds[index] + 1, bounds[index + 1] - 1) for index in range(len(bounds) - 1)]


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
    jumps = [edge for edge in range(1, SAMPLES - 1) if edge not in RESET_FALLS
             and abs(after(counts, edge) - after(counts, edge - 1)) > 1]
    assert jumps == []


def test_moves_at_least_stride_apart(counts):
    for first, last in stretches():
        edges = [edge for edge, _ in moves(counts, first, last)]
        gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
        assert gaps and min(gaps) >= STRIDE, edges


def test_reset_to_zero(counts):
    assert counts[:6] == [0] * 6

    # The sample 4 ns after each fall precedes the next edge, so only an asynchronous clear shows.
    assert [after(counts, edge - 1) for edge in RESET_FALLS] == [4, 2]
    assert [after(counts, edge) for edge in RESET_FALLS] == [0, 0]

    # low, then ceil, asserted during reset and ignored
    assert [after(counts, edge + 1) for edge in RESET_FALLS] == [0, 0]


def test_reset_clears_holdoff_and_stride(counts):
    # The last remove was at edge 372, so an add on low at 375 needs both timers cleared.
    assert moves(counts, 374, 379) == [(375, 1), (375 + STRIDE, 2)]


def test_reset_clears_pace(counts):
    # The last add was at edge 379, so an add on ceil alone at 382 needs the pace timer cleared.
    assert moves(counts, 381, 409) == [(382, 1), (382 + PACE, 2)]


def test_adds_on_low_every_stride(counts):
    assert moves(counts, 1, 65) == [(5 + STRIDE * step, step + 1) for step in range(SEGMENTS)]


def test_saturates_at_full_code(counts):
    # low stays asserted past edge 69, where the stride has run out
    assert [after(counts, edge) for edge in range(65, 71)] == [SEGMENTS] * 6


def test_reversal_holdoff_blocks_remove(counts):
    assert moves(counts, 66, 74) == []


def test_high_with_floor_overrides_add_holdoff(counts):
    # last add at edge 65, hold-off through 81
    assert moves(counts, 75, 87) == [(75 + STRIDE * step, 15 - step) for step in range(4)]


def test_holdoff_restarts_after_override(counts):
    assert moves(counts, 88, 97) == []


def test_low_with_ceil_overrides_remove_holdoff(counts):
    # The last remove at edge 87 holds adds through 103. The override still waits out the
    # stride after its own add, so edges 99 to 101 stay put.
    assert moves(counts, 98, 101) == [(98, 13)]


def test_low_with_high_holds(counts):
    # low and high from edge 116, after the hold-off from the add at 98 has run out
    assert moves(counts, 102, 121) == []


def test_freeze(counts):
    assert moves(counts, 122, 126) == []
    assert moves(counts, 127, 130) == [(127, 14)]


def test_holdoff_length_and_removes_on_high(counts):
    # last add at edge 127
    first_remove = 127 + HOLDOFF + 1
    assert moves(counts, 128, first_remove - 1) == []
    assert moves(counts, first_remove, 196) == [
        (first_remove + STRIDE * step, 13 - step) for step in range(14)
    ]


def test_saturates_at_zero(counts):
    assert [after(counts, edge) for edge in range(196, 206)] == [0] * 10


def test_ceil_alone_is_paced(counts):
    assert moves(counts, 197, 268) == [(220 + PACE * step, step + 1) for step in range(4)]


def test_window_add_after_flag_add_waits_out_stride(counts):
    assert moves(counts, 269, 287) == [(268 + STRIDE * step, step + 4) for step in range(1, 5)]


def test_window_add_restarts_pace(counts):
    assert moves(counts, 288, 319) == [(284 + PACE, 9)]


def test_floor_alone_is_paced(counts):
    assert moves(counts, 301, 352) == [(320 + PACE * step, 8 - step) for step in range(3)]


def test_window_remove_after_flag_remove_waits_out_stride(counts):
    assert moves(counts, 353, 358) == [(352 + STRIDE, 5)]


def test_window_remove_restarts_pace(counts):
    assert moves(counts, 359, RESET_FALLS[0] - 1) == [(356 + PACE, 4)]


# WINDOW OVER FLAGS
def test_low_with_floor_adds_every_stride(counts):
    # The add at edge 398 leaves every timer clear by 410.
    assert moves(counts, 402, 441) == [(410 + STRIDE * step, step + 3) for step in range(8)]


def test_high_with_ceil_waits_out_add_holdoff(counts):
    # ceil is no override for a remove, so the hold-off after the add at 438 runs in full.
    first_remove = 438 + HOLDOFF + 1
    assert moves(counts, 442, 465) == [
        (first_remove + STRIDE * step, 9 - step) for step in range(3)
    ]


def test_low_with_floor_waits_out_remove_holdoff(counts):
    # last remove at edge 463
    first_add = 463 + HOLDOFF + 1
    assert moves(counts, 466, 500) == [(first_add, 8), (first_add + STRIDE, 9)]


def test_ceil_with_floor_holds(counts):
    # hold-off and pace from the add at 484 run out by edge 501
    assert moves(counts, 501, 520) == []


def test_low_with_high_holds_over_either_flag(counts):
    # ceil joins through edge 530, floor from 531
    assert moves(counts, 521, 540) == []


def test_low_alone_adds_after_holds(counts):
    assert moves(counts, 541, SAMPLES - 2) == [(541, 10)]
