import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["lynx_core", "power_stage", "replica", "error_amp", "vg_clamp"]

# Magic names a high-resistance poly by its width and gives it no w; the schematic uses
# the generic model with a w.
POLY_WIDTHS = {"0.35": "0p35", "0.69": "0p69", "1.41": "1p41", "2.85": "2p85", "5.73": "5p73"}


def cards(text):
    """Join continuation lines and drop comments."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def filtered(card, generic):
    words = card.split()
    if words[0].lower().startswith("cw_"):
        return None
    if not generic and "sky130_fd_pr__res_high_po" in words:
        width = re.search(r"\bw=([0-9.]+)", card).group(1)
        suffix = POLY_WIDTHS[width]
        card = card.replace("sky130_fd_pr__res_high_po", f"sky130_fd_pr__res_high_po_{suffix}")
        card = re.sub(r"\s+w=[0-9.]+", "", card)
    return card


def main():
    parser = argparse.ArgumentParser(description="lynx_core and its subcircuits without the cw_ wire-load estimates")
    parser.add_argument("target", nargs="?", type=Path, default=ROOT / "build/layout/lynx_core_ref.spice")
    parser.add_argument("--generic", action="store_true",
                        help="keep the generic res_high_po with its w, as the simulation models name it")
    args = parser.parse_args()

    lines = []
    for name in SOURCES:
        for card in cards((ROOT / "circuits" / f"{name}.spice").read_text()):
            card = filtered(card, args.generic)
            if card:
                lines.append(card)
    args.target.write_text("\n".join(lines) + "\n.end\n")


if __name__ == "__main__":
    main()
