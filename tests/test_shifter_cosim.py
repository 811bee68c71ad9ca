import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "shifter_cosim.sp"
LIBRARY = ROOT / "build" / "shifter" / "lynx_shifter_cosim.so"
HOLDOFF = 16
TAKEBACK_HOLDOFF = 128
PACE = 16
STRIDE = 4
MOVED_CYCLES = 16
SHORT_MOVED_CYCLES = 11  # a second build, unequal to every other timer
SAMPLES = 1201  # one every 10 ns from 0 to 12000 ns
SEGMENTS = 16
RESET_FALLS = (373, 380)  # rst_n falls 1 ns after these edges
FREEZES = ((122, 126), (641, 680))  # edges at which freeze is high

SAMPLE_LINE = re.compile(r"^sample (\d+) code (\S+) moved (\S+)\s*$")
FAILURE_TEXT = ("Cannot open", "failed to load", "Error", "can't find model")


def decode(value):
    """Return the number of segments on, or raise if the code is not a thermometer."""
    count = round(value)
    if abs(value - count) > 1e-6 or count < 0 or count & (count + 1):
        raise ValueError(f"not a thermometer code: {value}")
    return count.bit_length()


def decode_flag(value):
    """Return the moved flag as 0 or 1, or raise if the sample is neither."""
    flag = round(value)
    if abs(value - flag) > 1e-6 or flag not in (0, 1):
        raise ValueError(f"not a moved flag: {value}")
    return flag


def parse_trace(text):
    """(segments on, moved) for every sample, each a list indexed by sample."""
    values = {}
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line.strip())
        if match:
            values[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(values) != list(range(SAMPLES)):
        raise ValueError(f"expected samples 0 to {SAMPLES - 1}, found {len(values)}")
    return ([decode(values[index][0]) for index in range(SAMPLES)],
            [decode_flag(values[index][1]) for index in range(SAMPLES)])


def simulate(work, build, library, moved_cycles):
    """Build the shifter under `build` with make and run the deck on it."""
    build_run = subprocess.run(
        ["make", "-C", str(ROOT), "shifter", f"BUILD={build}",
         f"HOLDOFF={HOLDOFF}", f"TAKEBACK_HOLDOFF={TAKEBACK_HOLDOFF}", f"PACE={PACE}", f"STRIDE={STRIDE}", f"MOVED_CYCLES={moved_cycles}"],
        capture_output=True, text=True, timeout=600,
    )
    assert build_run.returncode == 0, build_run.stdout + build_run.stderr
    assert library.is_file(), f"make did not produce {library}"

    # d_cosim model
    model = work / "shifter_model.sp"
    model.write_text(f'.model shifter_logic d_cosim simulation="{library}" delay=300p\n')

    run = subprocess.run(
        ["ngspice", "-b", str(DECK), str(model)],
        capture_output=True, text=True, timeout=300, cwd=work,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    for text in FAILURE_TEXT:
        assert text not in output, output
    return parse_trace(output)


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    # the project's own build, which the regulator decks use
    return simulate(tmp_path_factory.mktemp("shifter_cosim"), "build", LIBRARY, MOVED_CYCLES)


@pytest.fixture(scope="module")
def counts(trace):
    return trace[0]


@pytest.fixture(scope="module")
def moved(trace):
    return trace[1]


@pytest.fixture(scope="module")
def short_trace(tmp_path_factory):
    # a build of its own, so the project's build keeps the default window
    work = tmp_path_factory.mktemp("shifter_cosim_short")
    library = work / "build" / "shifter" / LIBRARY.name
    return simulate(work, work / "build", library, SHORT_MOVED_CYCLES)


def after(counts, edge):
    """Segments on after clock edge `edge` (sample edge + 1 is 5 ns later)."""
    return counts[edge + 1]


def moves(counts, first, last):
    """(edge, segments) for every change of the code at edges first to last."""
    return [(edge, after(counts, edge)) for edge in range(first, last + 1)
            if after(counts, edge) != after(counts, edge - 1)]


def raised(moved, edge):
    """moved after clock edge `edge`."""
    return moved[edge + 1]


def windows(moved, first, last):
    """(first, last) edges of every run of moved high after edges first to last."""
    runs = []
    start = None
    for edge in range(first, last + 1):
        if raised(moved, edge) and start is None:
            start = edge
        if not raised(moved, edge) and start is not None:
            runs.append((start, edge - 1))
            start = None
    if start is not None:
        runs.append((start, last))
    return runs


def reference_moved(counts, length):
    """moved for every sample, from the code: high for `length` edges from the last move."""
    expected = [0]
    last_move = None
    for edge in range(SAMPLES - 1):
        if edge in RESET_FALLS:
            last_move = None
        elif edge > 0 and after(counts, edge) != after(counts, edge - 1):
            last_move = edge
        expected.append(int(last_move is not None and edge - last_move < length))
    return expected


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


def test_decode_flag_accepts_zero_and_one():
    assert decode_flag(0.0) == 0
    assert decode_flag(1.0) == 1


@pytest.mark.parametrize("value", [0.5, 2.0, -1.0, 1.001])
def test_decode_flag_rejects_other_values(value):
    with pytest.raises(ValueError):
        decode_flag(value)


def test_parse_reads_code_and_moved():
    lines = [f"sample {index} code 0 moved 0" for index in range(SAMPLES)]
    lines[7] = "sample 7 code 3 moved 1"
    lines[8] = "sample 8 code 1 moved 0"
    counts, moved = parse_trace("noise\n" + "\n".join(lines))
    assert (counts[7], moved[7]) == (2, 1)
    assert (counts[8], moved[8]) == (1, 0)
    assert sum(counts) == 3 and sum(moved) == 1


def test_parse_rejects_missing_samples():
    text = "\n".join(f"sample {index} code 0 moved 0" for index in range(SAMPLES - 1))
    with pytest.raises(ValueError):
        parse_trace(text)


def test_parse_rejects_samples_without_moved():
    text = "\n".join(f"sample {index} code 0" for index in range(SAMPLES))
    with pytest.raises(ValueError):
        parse_trace(text)


def test_parse_rejects_garbled_moved():
    lines = [f"sample {index} code 0 moved 0" for index in range(SAMPLES)]
    lines[9] = "sample 9 code 0 moved 0.5"
    with pytest.raises(ValueError, match="moved flag"):
        parse_trace("\n".join(lines))


def test_reference_restarts_and_clears_on_reset():
    counts = [0] * SAMPLES
    for edge, segments in ((5, 1), (9, 2), (30, 1), (370, 2), (373, 0)):
        counts[edge + 1:] = [segments] * (SAMPLES - edge - 1)
    expected = reference_moved(counts, 6)
    assert windows(expected, 0, 60) == [(5, 14), (30, 35)]
    assert windows(expected, 360, 380) == [(370, 372)]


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


def test_high_with_bottom_overrides_add_holdoff(counts):
    # last add at edge 65, hold-off through 81; floor is asserted too, as at the clamp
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
    # the last edge before the requests that space moves for the moved window
    assert moves(counts, 541, 559) == [(541, 10)]


def test_moves_spaced_for_the_moved_window(counts):
    # single adds and removes, a long freeze, and high with bottom overriding the add hold-off
    assert moves(counts, 560, 740) == [
        (560, 11), (571, 12), (600, 11), (607, 10), (640, 11), (681, 10), (700, 11), (709, 10)]


# FLOOR AND BOTTOM
def test_high_with_floor_waits_out_add_holdoff(counts):
    # floor is a remove request only, so high with floor after the add at 750 waits
    first_remove = 750 + HOLDOFF + 1
    assert moves(counts, 741, 789) == [(750, 11), (first_remove, 10)]


def test_floor_alone_waits_out_add_holdoff_then_is_paced(counts):
    # The pace after the add at 790 runs out one edge before the hold-off.
    first_remove = 790 + HOLDOFF + 1
    assert first_remove > 790 + PACE
    assert moves(counts, 790, 849) == [(790, 11), (first_remove, 10), (first_remove + PACE, 9)]


def test_high_with_bottom_alone_overrides_add_holdoff(counts):
    # the remove comes a stride after the add at 850, without floor
    assert moves(counts, 850, 879) == [(850, 10), (850 + STRIDE, 9)]


def test_floor_with_bottom_waits_out_add_holdoff_without_high(counts):
    first_remove = 880 + HOLDOFF + 1
    assert moves(counts, 880, 960) == [(880, 10), (first_remove, 9)]


# TAKE-BACK
def test_low_alone_waits_out_takeback_holdoff(counts):
    # the remove at 974 takes back the add at 970; the remove at 990 does not restart the wait
    first_add = 974 + TAKEBACK_HOLDOFF + 1
    assert moves(counts, 961, 1120) == [(970, 10), (974, 9), (990, 8), (first_add, 9)]


def test_remove_after_holdoff_is_no_takeback(counts):
    first_add = 1130 + HOLDOFF + 1
    assert moves(counts, 1121, 1150) == [(1130, 8), (first_add, 9)]


def test_low_with_ceil_overrides_takeback_holdoff(counts):
    assert moves(counts, 1151, SAMPLES - 2) == [(1155, 8), (1160, 9)]


# MOVED WINDOW
def test_moved_low_out_of_reset(moved):
    # reset until edge 1, first add at edge 5
    assert moved[:6] == [0] * 6
    assert raised(moved, 5) == 1


@pytest.mark.parametrize("edge, step", [
    (127, +1), (220, +1), (541, +1), (640, +1), (700, +1),
    (144, -1), (320, -1), (600, -1), (681, -1),
])
def test_moved_rises_at_the_edge_of_a_move(counts, moved, edge, step):
    assert after(counts, edge) - after(counts, edge - 1) == step
    assert (raised(moved, edge - 1), raised(moved, edge)) == (0, 1)


@pytest.mark.parametrize("move, direction", [
    (127, "add"), (541, "add"), (640, "add"), (681, "remove"),
])
def test_moved_lasts_moved_cycles_after_one_move(counts, moved, move, direction):
    step = +1 if direction == "add" else -1
    assert after(counts, move) - after(counts, move - 1) == step
    assert moves(counts, move + 1, move + MOVED_CYCLES) == []
    assert windows(moved, move - 1, move + MOVED_CYCLES) == [(move, move + MOVED_CYCLES - 1)]


def test_moved_windows_over_the_whole_run(moved):
    n = MOVED_CYCLES
    assert windows(moved, 0, SAMPLES - 2) == [
        (5, 98 + n - 1),     # moves 4 to 11 edges apart, the last an add at 98
        (127, 127 + n - 1),  # one add
        (144, 196 + n - 1),  # removes every stride
        (220, 300 + n - 1),  # adds 4 to 16 edges apart: 16 apart leaves no low edge
        (320, 372),          # removes up to 16 apart, cut by the reset after edge 372
        (375, 379),          # adds cut by the reset after edge 379
        (382, 438 + n - 1),
        (455, 463 + n - 1),  # 17 edges after the add at 438: one low edge
        (480, 484 + n - 1),  # 17 edges after the remove at 463: one low edge
        (541, 541 + n - 1),
        (560, 571 + n - 1),
        (600, 607 + n - 1),
        (640, 640 + n - 1),  # runs out under freeze
        (681, 681 + n - 1),
        (700, 709 + n - 1),
        (750, 750 + n - 1),  # 17 edges before the remove at 767: one low edge
        (767, 767 + n - 1),
        (790, 790 + n - 1),
        (807, 823 + n - 1),
        (850, 854 + n - 1),
        (880, 880 + n - 1),
        (897, 897 + n - 1),
        (970, 990 + n - 1),
        (1103, 1103 + n - 1),
        (1130, 1130 + n - 1),  # 17 edges before the add at 1147: one low edge
        (1147, 1160 + n - 1),
    ]


@pytest.mark.parametrize("before, move, direction", [
    (438, 455, "add then remove"), (127, 144, "add then remove"), (463, 480, "remove then add"),
])
def test_moved_low_for_one_edge_between_moves_17_apart(moved, before, move, direction):
    assert move - before == MOVED_CYCLES + 1
    assert [raised(moved, edge) for edge in range(move - 2, move + 1)] == [1, 0, 1]


@pytest.mark.parametrize("first, second, direction", [
    (560, 571, "add then add"),
    (600, 607, "remove then remove"),
    (87, 98, "remove then add"),
    (700, 709, "add then remove"),
])
def test_move_inside_the_window_restarts_it(counts, moved, first, second, direction):
    steps = [after(counts, edge) - after(counts, edge - 1) for edge in (first, second)]
    assert steps == [{"add": +1, "remove": -1}[word] for word in direction.split(" then ")]
    assert moves(counts, first + 1, second - 1) == []
    assert 0 < second - first < MOVED_CYCLES
    # A window that ignored the second move would fall at first + MOVED_CYCLES.
    assert all(raised(moved, edge) for edge in range(first, second + MOVED_CYCLES))
    assert raised(moved, second + MOVED_CYCLES) == 0


def test_moved_low_during_and_after_reset(counts, moved):
    # Each reset falls just after a move; the sample 4 ns later shows an asynchronous clear.
    assert [raised(moved, edge - 1) for edge in RESET_FALLS] == [1, 1]
    assert [raised(moved, edge) for edge in RESET_FALLS] == [0, 0]
    # held in reset through the next edge, with low and then ceil asserted
    assert [raised(moved, edge + 1) for edge in RESET_FALLS] == [0, 0]
    # up again only with the first move after reset
    assert [(edge, raised(moved, edge)) for edge in (375, 382)] == [(375, 1), (382, 1)]
    assert after(counts, 375) == after(counts, 382) == 1


def test_moved_never_rises_under_freeze(counts, moved):
    for first, last in FREEZES:
        assert moves(counts, first, last) == []
        assert not [edge for edge in range(first, last + 1)
                    if raised(moved, edge) > raised(moved, edge - 1)]
    # low asserted at 122 to 126 and at 641 to 659, high at 660 to 680
    assert [raised(moved, edge) for edge in range(121, 127)] == [0] * 6
    assert windows(moved, 641, 680) == [(641, 640 + MOVED_CYCLES - 1)]
    # the first edge after each freeze moves, one an add and one a remove
    assert [(after(counts, last + 1) - after(counts, last), raised(moved, last + 1))
            for _, last in FREEZES] == [(+1, 1), (-1, 1)]


def test_moved_matches_the_code_everywhere(counts, moved):
    expected = reference_moved(counts, MOVED_CYCLES)
    assert [edge for edge in range(SAMPLES - 1) if raised(moved, edge) != expected[edge + 1]] == []


def test_moved_cycles_parameter_sets_the_window(counts, short_trace):
    short_counts, short_moved = short_trace
    assert short_counts == counts
    expected = reference_moved(short_counts, SHORT_MOVED_CYCLES)
    assert [edge for edge in range(SAMPLES - 1)
            if raised(short_moved, edge) != expected[edge + 1]] == []
    # one add and one remove, each alone
    assert windows(short_moved, 126, 150)[0] == (127, 127 + SHORT_MOVED_CYCLES - 1)
    assert windows(short_moved, 680, 699) == [(681, 681 + SHORT_MOVED_CYCLES - 1)]
