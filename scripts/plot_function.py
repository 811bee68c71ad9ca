#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import kit_library  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["power_stage", "replica", "error_amp", "load_copy", "vg_clamp", "divider",
              "window_comparator", "bias", "clock_buffer", "vint_clamp"]
SEGMENTS = 16


def build_deck(raw_path):
    """The function bench at tt on the schematic, saving VOUT and the segment code."""
    kit = kit_library()
    bench = (ROOT / "benches" / "function.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    signals = "v(vout) v(vdd) " + " ".join(f"v(xdut.d{k})" for k in range(1, SEGMENTS + 1))
    body = re.sub(r"^save .*$", f"save {signals}", body, flags=re.MULTILINE)
    body = re.sub(r"^(tran .*)$", rf"\1\nwrite {raw_path} {signals}", body, flags=re.MULTILINE)
    cells = "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in LEAF_CELLS)
    header = [title, f".lib {kit} tt", ".temp 27", ".param vdd=1.8", ".options klu xtrtol=7", cells]
    return "\n".join(header + [body])


def read_raw(path):
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    start = data.index(marker) + len(marker)
    lines = data[:start].decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [lines[first + i].split()[1] for i in range(count)]
    values = np.frombuffer(data[start:start + 8 * count * points], dtype=np.float64)
    return dict(zip(names, values.reshape(points, count).T))


def plot(traces, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = traces["time"] * 1e6
    supply = 1.8
    code = sum(traces[f"v(xdut.d{k})"] > supply / 2 for k in range(1, SEGMENTS + 1))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    top.plot(time_us, traces["v(vout)"], linewidth=0.8)
    top.axhspan(1.31, 1.39, color="0.9")
    top.set_ylim(1.0, 1.7)
    top.set_ylabel("VOUT (V)")
    top.set_title("Power-up, then 0.5, 5 and 10 mA into 500 pF (schematic, tt)")
    bottom.step(time_us, code, where="post", linewidth=0.8)
    bottom.set_ylabel("segments on")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="Plot the function bench at tt for the datasheet.")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "function_tt.png")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "plots")
    args = parser.parse_args()

    args.workdir.mkdir(parents=True, exist_ok=True)
    raw = args.workdir / "function_tt.raw"
    deck = args.workdir / "function_tt.sp"
    deck.write_text(build_deck(raw))
    # The kit's nf needs ngspice's HSPICE compatibility, which the sign-off sets too; without
    # it an nf = 2 copy of M0 came out 25 % off.
    (args.workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=args.workdir, capture_output=True, text=True)
    (args.workdir / "function_tt.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        print(f"plot_function: ngspice failed, see {args.workdir / 'function_tt.log'}", file=sys.stderr)
        return 1
    plot(read_raw(raw), args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
