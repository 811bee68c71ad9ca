import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["lynx_core", "power_stage", "replica", "error_amp", "load_copy", "vg_clamp"]


def cards(text):
    """Join continuation lines and drop comments."""
    joined = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def is_wire_estimate(card):
    return card.split()[0].lower().startswith("cw_")


def main():
    parser = argparse.ArgumentParser(description="lynx_core and its subcircuits without the cw_ wire-load estimates")
    parser.add_argument("target", type=Path)
    args = parser.parse_args()

    lines = []
    for name in SOURCES:
        for card in cards((ROOT / "circuits" / f"{name}.spice").read_text()):
            if not is_wire_estimate(card):
                lines.append(card)
    args.target.write_text("\n".join(lines) + "\n.end\n")


if __name__ == "__main__":
    main()
