#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PDK_ROOT = "/opt/pdk"  # used only when PDK_ROOT is not set
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
TOP = "lynx_shifter"
SEGMENTS = 16

# The lpflow cells serve other power domains; with the probes they make up the
# sky130hd DONT_USE_CELLS of OpenROAD-flow-scripts.
DONT_USE = (PREFIX + "lpflow_*", PREFIX + "probe_p_8", PREFIX + "probec_p_8")
TIE_CELL = (PREFIX + "conb_1", "HI", "LO")
ALIAS_BUFFER = (PREFIX + "buf_2", "A", "X")

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
INPUT_PORTS = (("clk", "CLK"), ("rst_n", "RST_N"), ("freeze", "FREEZE"), ("low", "LOW"),
               ("high", "HIGH"), ("ceil", "CEIL"), ("floor", "FLOOR"), ("bottom", "BOTTOM"))
FLIP_FLOP = re.compile(r"^(df|edf|sdf)")
LATCH = re.compile(r"^(dlx|dlr|dlclkp|sdlclkp)")  # not the dly delay cells

PARAMETERS = (  # name, Makefile default
    ("HOLDOFF", 16),
    ("TAKEBACK_HOLDOFF", 128),
    ("PACE", 16),
    ("STRIDE", 4),
    ("MOVED_CYCLES", 16),
)


def is_register(short):
    return bool(FLIP_FLOP.match(short) or LATCH.match(short))


def kit_path(relative):
    return Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)) / relative


# SYNTHESIS
def yosys_script(sources, parameters, liberty, json_path):
    overrides = " ".join(f"-G {name}={value}" for name, value in parameters)
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    tie, hi, lo = TIE_CELL
    buffer, buffer_in, buffer_out = ALIAS_BUFFER
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --top {TOP} {overrides} " + " ".join(str(path) for path in sources),
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt",
        "setundef -zero",
        f"hilomap -singleton -hicell {tie} {hi} -locell {tie} {lo}",
        f"insbuf -buf {buffer} {buffer_in} {buffer_out}",
        "opt_clean",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
        "",
    ])


def synthesise(sources, parameters, build_dir):
    build_dir.mkdir(parents=True, exist_ok=True)
    liberty = kit_path(LIBERTY)
    json_path = build_dir / f"{TOP}.json"
    script = build_dir / f"{TOP}.ys"
    script.write_text(yosys_script(sources, parameters, liberty, json_path))
    log = build_dir / "yosys.log"
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"yosys failed, see {log}\n{run.stdout}{run.stderr}")
    return json.loads(json_path.read_text())


# KIT CELLS
def cell_pins(spice_path):
    pins = {}
    for line in spice_path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


# NAMES
def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def legal(text):
    text = text.lstrip("\\")
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    text = re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_")
    return text or "net"


class Names:
    """Unique names, compared without case because ngspice folds it."""

    def __init__(self, reserved=()):
        self.taken = {name.lower() for name in reserved}

    def claim(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.taken:
            suffix += 1
            name = f"{wanted}_{suffix}"
        self.taken.add(name.lower())
        return name


# NETLIST
def port_nets(module):
    ports = module["ports"]
    nets = {}
    for rtl_name, spice_name in INPUT_PORTS:
        nets[rtl_name] = [spice_name]
    nets["code"] = [f"D{index + 1}" for index in range(SEGMENTS)]
    nets["moved"] = ["MOVED"]
    if sorted(ports) != sorted(nets):
        sys.exit(f"unexpected ports of {TOP}: {', '.join(sorted(ports))}")

    names = {}
    for rtl_name, spice_names in nets.items():
        bits = ports[rtl_name]["bits"]
        if len(bits) != len(spice_names):
            sys.exit(f"port {rtl_name} is {len(bits)} bits wide, expected {len(spice_names)}")
        for bit, spice_name in zip(bits, spice_names):
            if isinstance(bit, str):
                sys.exit(f"port {rtl_name} is tied to a constant; the alias buffer did not take it")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {spice_name} share a net")
            names[bit] = spice_name
    header = ["VDD", "VSS"] + [spice for _, spice in INPUT_PORTS] + nets["code"]
    return names, header


def rtl_names(module):
    """The public names of each net bit, shortest first."""
    candidates = {}
    for name, wire in module["netnames"].items():
        if wire.get("hide_name"):
            continue
        width = len(wire["bits"])
        for index, bit in enumerate(wire["bits"]):
            if isinstance(bit, str):
                continue
            offset = wire.get("offset", 0)
            label = legal(name) if width == 1 else f"{legal(name)}_{index + offset}"
            candidates.setdefault(bit, []).append(label)
    return {bit: sorted(labels, key=lambda label: (len(label), natural_key(label)))
            for bit, labels in candidates.items()}


def convert(design, pins, parameters):
    module = design["modules"][TOP]
    net_of, header = port_nets(module)
    public = rtl_names(module)
    net_names = Names(header)

    for bit in sorted(public, key=lambda bit: natural_key(public[bit][0])):
        if bit not in net_of:
            net_of[bit] = net_names.claim(public[bit][0])

    cells = []
    for yosys_name, cell in module["cells"].items():
        kind = cell["type"]
        if not kind.startswith(PREFIX):
            sys.exit(f"cell {yosys_name} of type {kind} is not from sky130_fd_sc_hd")
        if kind not in pins:
            sys.exit(f"no subcircuit for {kind} in {CELL_SPICE}")
        cells.append((yosys_name, cell))

    # Pins left open by hilomap and the like have no direction on the cell itself, so
    # directions come from the kit cell that read_liberty -lib put into the design.
    def direction(kind, pin):
        return design["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction")

    # instance order and names
    def output_bits(cell):
        return [bit for pin in pins[cell["type"]] if direction(cell["type"], pin) == "output"
                for bit in cell["connections"].get(pin, [])]

    def sort_key(entry):
        yosys_name, cell = entry
        short = cell["type"][len(PREFIX):]
        outputs = [bit for bit in output_bits(cell) if bit in public]
        if is_register(short) and outputs:
            return (0, natural_key(public[outputs[0]][0]), natural_key(yosys_name))
        return (1, natural_key(short), natural_key(yosys_name))

    cells.sort(key=sort_key)
    instance_names = Names()
    per_type = Counter()
    instances = []
    hidden = 0
    for yosys_name, cell in cells:
        short = cell["type"][len(PREFIX):]
        outputs = [bit for bit in output_bits(cell) if bit in public]
        if is_register(short) and outputs:
            instance = instance_names.claim("x" + public[outputs[0]][0])
        else:
            per_type[short] += 1
            instance = instance_names.claim(f"x{short}_{per_type[short]}")

        nodes = []
        for pin in pins[cell["type"]]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if direction(cell["type"], pin) != "output":
                    sys.exit(f"input {pin} of {yosys_name} ({cell['type']}) is unconnected")
                nodes.append(net_names.claim(f"{instance[1:]}_{pin.lower()}_open"))
                continue
            if len(bits) != 1:
                sys.exit(f"pin {pin} of {yosys_name} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"pin {pin} of {yosys_name} is tied to '{bit}'; hilomap did not take it")
            if bit not in net_of:
                hidden += 1
                net_of[bit] = net_names.claim(f"n{hidden}")
            nodes.append(net_of[bit])
        instances.append(f"{instance} {' '.join(nodes)} {cell['type']}")

    counts = Counter(cell["type"][len(PREFIX):] for _, cell in cells)
    flops = sum(count for short, count in counts.items() if FLIP_FLOP.match(short))
    latches = sum(count for short, count in counts.items() if LATCH.match(short))

    lines = [
        "* Lynx-rail segment shifter on sky130_fd_sc_hd",
        "* Generated by scripts/gen_shifter_cells.py from rtl/; do not edit.",
        "* " + " ".join(f"{name}={value}" for name, value in parameters),
        "* The bench includes the kit's sky130_fd_sc_hd.spice. MOVED stays inside, as in the",
        "* co-simulation, and supply only matches that block's parameters.",
        "",
        f"* {len(cells)} cells, flip-flops {flops}, latches {latches}",
    ]
    for short in sorted(counts, key=natural_key):
        lines.append(f"* {counts[short]:4d} {short}")
    lines += ["", ".subckt lynx_shifter " + " ".join(header) + " params: supply=1.8"]
    lines += instances
    lines += [".ends lynx_shifter", ""]
    return "\n".join(lines), counts, flops, latches


def main():
    parser = argparse.ArgumentParser(description="Map the shifter RTL onto sky130_fd_sc_hd as a SPICE subcircuit.")
    for name, default in PARAMETERS:
        parser.add_argument("--" + name.lower().replace("_", "-"), type=int, default=default)
    parser.add_argument("--output", type=Path, default=ROOT / "circuits" / "shifter_cells.spice")
    parser.add_argument("--build-dir", type=Path, default=ROOT / "build" / "shifter_cells")
    args = parser.parse_args()

    parameters = [(name, getattr(args, name.lower())) for name, _ in PARAMETERS]
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    design = synthesise(sources, parameters, args.build_dir)
    text, counts, flops, latches = convert(design, cell_pins(kit_path(CELL_SPICE)), parameters)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {sum(counts.values())} cells, flip-flops {flops}, latches {latches}")
    for short in sorted(counts, key=natural_key):
        print(f"  {counts[short]:4d} {short}")


if __name__ == "__main__":
    main()
