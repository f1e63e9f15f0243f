import pathlib

CELL = pathlib.Path(__file__).resolve().parent.parent / "cells" / "sar_clkgen.sch"

SYMBOLS = {
    "n": "sg13g2_pr/sg13_lv_nmos.sym",
    "p": "sg13g2_pr/sg13_lv_pmos.sym",
    "mim": "sg13g2_pr/cap_cmim.sym",
    "wire": "sg13g2_pr/cap_cpara.sym",
}

# PIN OFFSETS
MOS_PINS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
STUB = {"D": (0, -20), "S": (0, 20), "G": (-20, 0), "B": (30, 0), "c0": (0, -20), "c1": (0, 20)}

PORTS = [
    ("ipin", "GO"), ("ipin", "LONG"), ("ipin", "OUTP"), ("ipin", "OUTN"),
    ("opin", "CLKC"), ("opin", "RDY"), ("iopin", "VDDD"), ("iopin", "VSS"),
]

# DELAY STAGES
# A stage is a NAND of the line input and the previous stage, loaded by a MOS capacitor, and an inverter. Its
# long NMOS pair sets the delay of a rising input; the line input resets every stage at once through the wide
# PMOS, so a line is clear within a few hundred picoseconds of its input falling.
def stage(prefix, line_input, previous, output, length, cap, reason):
    node = f"{prefix}_n"
    middle = f"{prefix}_m"
    return [
        (f"M{prefix.upper()}R", "p", (node, line_input, "VDDD"), (0.5, 0.13), "fast reset of the stage"),
        (f"M{prefix.upper()}P", "p", (node, previous, "VDDD"), (0.3, 0.13), "restores the stage while the line runs"),
        (f"M{prefix.upper()}A", "n", (node, previous, middle), (0.15, length), reason),
        (f"M{prefix.upper()}B", "n", (middle, line_input, "VSS"), (0.15, length), "as the NMOS above"),
        (f"M{prefix.upper()}C", "n", ("VSS", node, "VSS"), (cap, 1.0), "MOS load that sets the stage delay with the pair"),
        (f"M{prefix.upper()}IP", "p", (output, node, "VDDD"), (0.3, 0.13), "output inverter"),
        (f"M{prefix.upper()}IN", "n", (output, node, "VSS"), (0.15, 0.13), "as MIP"),
    ]


def line(prefix, line_input, first, stages, length, cap, output, reason):
    devices = []
    previous = first
    for index in range(1, stages + 1):
        node = output if index == stages else f"{prefix}{index}"
        devices += stage(f"{prefix}{index}", line_input, previous, node, length, cap, reason)
        previous = node
    return devices


# DEVICES BY GROUP
# (name, kind, D G S or c0 c1, size, reason)
GROUPS = [
    ("READY DETECT", [
        ("MWAITN1", "n", ("waiting", "OUTP", "VSS"), (0.3, 0.13), "NOR on the comparator outputs; small load on its latch"),
        ("MWAITN2", "n", ("waiting", "OUTN", "VSS"), (0.3, 0.13), "as MWAITN1"),
        ("MWAITP1", "p", ("waiting_stack", "OUTP", "VDDD"), (0.6, 0.13), "series pair at twice the NMOS width keeps the NOR edges close"),
        ("MWAITP2", "p", ("waiting", "OUTN", "waiting_stack"), (0.6, 0.13), "as MWAITP1"),
        ("MRDYN", "n", ("RDY", "waiting", "VSS"), (0.3, 0.13), "drives one kit buffer input, the reset line and the route to the logic"),
        ("MRDYP", "p", ("RDY", "waiting", "VDDD"), (0.6, 0.13), "as MRDYN"),
        ("CWAIT", "wire", ("waiting", "VSS"), 1e-15, "route to four gates"),
        ("MRUNNA", "n", ("run_n", "waiting", "run_stack"), (0.3, 0.13), "NAND of waiting and GO starts the settle line"),
        ("MRUNNB", "n", ("run_stack", "GO", "VSS"), (0.3, 0.13), "as MRUNNA"),
        ("MRUNPA", "p", ("run_n", "waiting", "VDDD"), (0.3, 0.13), "as MRUNNA"),
        ("MRUNPB", "p", ("run_n", "GO", "VDDD"), (0.3, 0.13), "as MRUNNA"),
        ("MRUNIP", "p", ("run", "run_n", "VDDD"), (1.0, 0.13), "drives the reset PMOS of six stages"),
        ("MRUNIN", "n", ("run", "run_n", "VSS"), (0.5, 0.13), "as MRUNIP"),
    ]),
    ("RESET DELAY", line("rst", "RDY", "RDY", 2, 1.0, 1.0, "reset_done",
                         "two stages of 1.1 ns hold CLKC about 2.5 ns after a decision, so the logic captures it")
     + [
        ("MRSTOP", "p", ("reset_done_n", "reset_done", "VDDD"), (0.3, 0.13), "inverter into the strobe gate"),
        ("MRSTON", "n", ("reset_done_n", "reset_done", "VSS"), (0.15, 0.13), "as MRSTOP"),
    ]),
    ("SHORT SETTLE", line("sh", "run", "run", 3, 2.0, 2.0, "short_done",
                          "three stages of 3.7 ns at tt, 4.6 ns at ss_cold, against 2.4 ns of DAC settling")),
    ("LONG SETTLE", line("lg", "run", "short_done", 3, 2.0, 2.0, "long_done",
                         "three more stages after the short line for the settle after a preset or a return")),
    ("SETTLE SELECT", [
        ("MLONGP", "p", ("long_n", "LONG", "VDDD"), (0.3, 0.13), "LONG inverted for the short branch"),
        ("MLONGN", "n", ("long_n", "LONG", "VSS"), (0.15, 0.13), "as MLONGP"),
        ("MSELLNA", "n", ("long_sel", "LONG", "long_stack"), (0.3, 0.13), "NAND of LONG and the long line"),
        ("MSELLNB", "n", ("long_stack", "long_done", "VSS"), (0.3, 0.13), "as MSELLNA"),
        ("MSELLPA", "p", ("long_sel", "LONG", "VDDD"), (0.3, 0.13), "as MSELLNA"),
        ("MSELLPB", "p", ("long_sel", "long_done", "VDDD"), (0.3, 0.13), "as MSELLNA"),
        ("MSELSNA", "n", ("short_sel", "long_n", "short_stack"), (0.3, 0.13), "NAND of not LONG and the short line"),
        ("MSELSNB", "n", ("short_stack", "short_done", "VSS"), (0.3, 0.13), "as MSELSNA"),
        ("MSELSPA", "p", ("short_sel", "long_n", "VDDD"), (0.3, 0.13), "as MSELSNA"),
        ("MSELSPB", "p", ("short_sel", "short_done", "VDDD"), (0.3, 0.13), "as MSELSNA"),
    ]),
    ("STROBE", [
        ("MENNA", "n", ("enable", "long_sel", "enable_stack1"), (0.45, 0.13), "NAND3: a settle done, or a decision still held; both lines are clear before waiting can rise again"),
        ("MENNB", "n", ("enable_stack1", "short_sel", "enable_stack2"), (0.45, 0.13), "as MENNA"),
        ("MENNC", "n", ("enable_stack2", "waiting", "VSS"), (0.45, 0.13), "as MENNA"),
        ("MENPA", "p", ("enable", "long_sel", "VDDD"), (0.3, 0.13), "as MENNA"),
        ("MENPB", "p", ("enable", "short_sel", "VDDD"), (0.3, 0.13), "as MENNA"),
        ("MENPC", "p", ("enable", "waiting", "VDDD"), (0.3, 0.13), "as MENNA"),
        ("MSTBNA", "n", ("strobe_n", "GO", "strobe_stack1"), (0.45, 0.13), "NAND3 of GO, enable and no reset; GO low stops CLKC at once"),
        ("MSTBNB", "n", ("strobe_stack1", "enable", "strobe_stack2"), (0.45, 0.13), "stack of three, wider for a sharp CLKC"),
        ("MSTBNC", "n", ("strobe_stack2", "reset_done_n", "VSS"), (0.45, 0.13), "as MSTBNB"),
        ("MSTBPA", "p", ("strobe_n", "GO", "VDDD"), (0.3, 0.13), "as MSTBNA"),
        ("MSTBPB", "p", ("strobe_n", "enable", "VDDD"), (0.3, 0.13), "as MSTBNA"),
        ("MSTBPC", "p", ("strobe_n", "reset_done_n", "VDDD"), (0.3, 0.13), "as MSTBNA"),
        ("MCLKN", "n", ("CLKC", "strobe_n", "VSS"), (0.6, 0.13), "drives the comparator clock, about 5 fF, with sharp edges"),
        ("MCLKP", "p", ("CLKC", "strobe_n", "VDDD"), (1.2, 0.13), "as MCLKN"),
        ("CCLK", "wire", ("CLKC", "VSS"), 2e-15, "route to the port"),
    ]),
]

COLUMN = 1400
ROW = 200


def number(value):
    return f"{value:g}"


def label(x, y, net, flip, index):
    return f"C {{lab_pin.sym}} {x} {y} {2 if flip else 0} 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def device(name, kind, nets, size, x, y, index):
    lines = []
    if kind in MOS_PINS:
        width, length = size
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(
            f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name}\nl={number(length)}u\nw={number(width)}u\n"
            f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}"
        )
        bulk = "VSS" if kind == "n" else "VDDD"
        terminals = dict(zip(("D", "G", "S"), nets), B=bulk)
        pins = MOS_PINS[kind]
    else:
        if kind == "mim":
            lines.append(
                f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={number(size[0])}e-6\n"
                f"l={number(size[1])}e-6\nm=1\nspiceprefix=X\n}}"
            )
        else:
            lines.append(
                f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name}\nmodel=cparasitic\nC={number(size * 1e15)}f\n"
                f"spiceprefix=X\n}}"
            )
        terminals = dict(zip(("c0", "c1"), nets))
        pins = CAP_PINS
    for pin, net in terminals.items():
        pin_x, pin_y = x + pins[pin][0], y + pins[pin][1]
        end_x, end_y = pin_x + STUB[pin][0], pin_y + STUB[pin][1]
        lines.append(f"N {pin_x} {pin_y} {end_x} {end_y} {{lab={net}}}")
        lines.append(label(end_x, end_y, net, pin != "G", index))
        index += 1
    return lines, index


def schematic():
    lines = [
        "v {xschem version=3.4.4 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        "T {Generated by scripts/sar_clkgen_sch.py; edit the script, not this file} 0 -320 0 0 0.4 0.4 {}",
    ]
    for row, (kind, port) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -300 {row * 60} 0 0 {{name=p{row + 1} lab={port}}}")
    index = 1
    for column, (title, devices) in enumerate(GROUPS):
        x = column * COLUMN + 100
        lines.append(f"T {{{title}}} {x - 40} -200 0 0 0.5 0.5 {{}}")
        for row, (name, kind, nets, size, reason) in enumerate(devices):
            y = row * ROW
            body, index = device(name, kind, nets, size, x, y, index)
            lines.extend(body)
            lines.append(f"T {{{reason}}} {x + 130} {y - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    CELL.write_text(schematic())
