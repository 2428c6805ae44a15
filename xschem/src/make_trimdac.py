#!/usr/bin/env python3
"""Types out the trim DAC's schematic and symbol, xschem/trimdac.sch and xschem/trimdac.sym.

The trim DAC is a regular array: the bias mirror and rail diode as listed in BIAS, then the fixed
units, the binary elements, their steering switches, dummy gates and level shifters, one loop each.
It is the one schematic of the project typed out by a script; every other leaf cell is drawn in
xschem as a circuit. The array is placed on a grid with its pins joined by net labels, and each
size's reason is written beside its device. `make schematics` runs it (and `make netlist` through
it); edit this script, not trimdac.sch or trimdac.sym.
"""
from pathlib import Path

NAME = "trimdac"
PORTS = [("vcc", "iopin"), ("vddl", "iopin"), ("gnd", "iopin"), ("vgp", "ipin"), ("en", "ipin"),
         ("c0", "ipin"), ("c1", "ipin"), ("c2", "ipin"), ("c3", "ipin"), ("c4", "ipin"),
         ("half", "ipin"), ("ref_m", "opin"), ("ref_s", "opin")]
NOTES = [
    "element = Iu/2 = 1.95 uA (Iu 3.9 uA reaches 8 deg with the latch outputs free of the detector"
    " and keeps a code under 0.8 deg at slow_hot), bit k holds 2^(k+1) elements, half 1 element,"
    " ref_s 1 fixed element",
    "fixed part 18 units of 8 uA on each side, so I_m + I_s = 400 uA",
]


def mos(model, w, l):
    """One finger, with the junction areas and perimeters of a 0.34 um diffusion on each side."""
    return model, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1", "as": f"{0.34 * w:.4g}p",
                   "ad": f"{0.34 * w:.4g}p", "ps": f"{2 * w + 0.68:.4g}u", "pd": f"{2 * w + 0.68:.4g}u"}


def sized(model, w, l, ng, as_, ad, ps, pd):
    """A device whose junctions are given as drawn (several fingers, shared diffusions)."""
    return model, {"w": w, "l": l, "ng": ng, "as": as_, "ad": ad, "ps": ps, "pd": pd}


FIXED = mos("sg13_hv_pmos", 1.28, 0.7)
ELEMENT = mos("sg13_hv_pmos", 0.68, 1.4)
FIXED_UNITS = 18
# every bit's level shifter is the same, sized for the largest switch, and drives that switch's gate
# area: the smaller switches get a dummy gate that makes up the rest, so every switch gate moves at
# the same time and a carry hands its current from one side to the other without a glitch
LARGEST = 16

# devices: name, nodes (drain gate source bulk), (model, sizes), reason
BIAS = [
    ("XPVA", ["mirror", "vgp", "vcc", "vcc"], sized("sg13_hv_pmos", "2u", "2u", "1", "0.68p", "0.68p", "4.68u", "4.68u"), "vgp unit, 20 uA"),
    ("XPVB", ["mirror", "vgp", "vcc", "vcc"], sized("sg13_hv_pmos", "2u", "2u", "1", "0.68p", "0.68p", "4.68u", "4.68u"), "vgp unit, 20 uA"),
    ("XNV1", ["mirror", "mirror", "gnd", "gnd"], sized("sg13_hv_nmos", "2u", "1u", "1", "0.68p", "0.68p", "4.68u", "4.68u"), "40 uA mirror diode"),
    ("XNV2", ["rail", "mirror", "gnd", "gnd"], sized("sg13_hv_nmos", "10u", "1u", "2", "3.4p", "1.7p", "21.36u", "10.68u"), "five times, 200 uA into the rail diode"),
    ("XPD", ["rail", "rail", "vcc", "vcc"], sized("sg13_hv_pmos", "31.5u", "0.7u", "7", "6.12p", "6.12p", "38.72u", "38.72u"), "rail diode, about 0.35 V overdrive at 200 uA"),
    ("XPU", ["rail", "en", "vcc", "vcc"], sized("sg13_hv_pmos", "0.3u", "2u", "1", "0.102p", "0.102p", "1.28u", "1.28u"), "weak, holds the rail at vcc in power-down"),
]


def shifter(name, control, high, high_b):
    """Level shift of a 1.2 V bit onto vcc: high goes low and high_b to vcc when the bit is 1."""
    inverter = "inverter on vddl, drives the 8 um pull-down"
    pull_down = "pulls against the weak pair at 1.08 V, a 16 um switch gate in about 0.5 ns"
    pair = "weak cross-coupled pair, a quarter of the pull-down"
    return [
        (f"XLI{name}N", [f"{control}_b", control, "gnd", "gnd"], mos("sg13_lv_nmos", 2, 0.13), inverter),
        (f"XLI{name}P", [f"{control}_b", control, "vddl", "vddl"], mos("sg13_lv_pmos", 4, 0.13), inverter),
        (f"XLN{name}1", [high, control, "gnd", "gnd"], mos("sg13_hv_nmos", 8, 0.45), pull_down),
        (f"XLN{name}2", [high_b, f"{control}_b", "gnd", "gnd"], mos("sg13_hv_nmos", 8, 0.45), pull_down),
        (f"XLP{name}1", [high, high_b, "vcc", "vcc"], mos("sg13_hv_pmos", 2, 0.8), pair),
        (f"XLP{name}2", [high_b, high, "vcc", "vcc"], mos("sg13_hv_pmos", 2, 0.8), pair),
    ]


def cell(name, elements, width, to_m, to_s):
    """Elements into one source node, steered to ref_m or ref_s; dummy gates bring each switch gate
    up to the largest switch's."""
    node = f"s_{name.lower()}"
    devices = [(f"XPE{name}_{k + 1}", [node, "rail", "vcc", "vcc"], ELEMENT, "element, 1.95 uA")
               for k in range(elements)]
    switch = mos("sg13_hv_pmos", width, 0.4)
    devices.append((f"XSM{name}", ["ref_m", to_m, node, "vcc"], switch, "steering switch"))
    devices.append((f"XSS{name}", ["ref_s", to_s, node, "vcc"], switch, "steering switch"))
    if width < LARGEST:
        dummy = mos("sg13_hv_pmos", LARGEST - width, 0.4)
        reason = "dummy gate, the switch gate load equals the largest switch's"
        devices.append((f"XDM{name}", ["vcc", to_m, "vcc", "vcc"], dummy, reason))
        devices.append((f"XDS{name}", ["vcc", to_s, "vcc", "vcc"], dummy, reason))
    return devices


def array():
    """The trim DAC's devices in netlist order."""
    devices = list(BIAS)
    for side in ("M", "S"):
        devices += [(f"XPF{side}{k + 1}", [f"ref_{side.lower()}", "rail", "vcc", "vcc"], FIXED, "fixed unit, 8 uA")
                    for k in range(FIXED_UNITS)]
    devices.append(("XPO1", ["ref_s", "rail", "vcc", "vcc"], ELEMENT, "element, puts Iu/2 on ref_s"))
    for bit in range(5):
        control = f"c{bit}"
        # the bit's pins: the n pull-downs take the bit and its complement
        devices += cell(f"C{bit}", 2 ** (bit + 1), 2 ** bit, f"{control}_hb", f"{control}_h")
        devices += shifter(f"C{bit}", control, f"{control}_hb", f"{control}_h")
    devices += cell("HALF", 1, 1, "half_h", "half_hb")
    devices += shifter("HALF", "half", "half_hb", "half_h")
    return devices


# the kit's MOS symbols: pin names in node order (drain gate source bulk) and their offsets
PINS = {
    "sg13_lv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_lv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "sg13_hv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_hv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
COLUMNS = 6
PITCH_X, PITCH_Y = 420, 260
HEADER = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
          "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}")


def schematic(devices):
    """The array on a grid of COLUMNS, each pin joined by a net label, each reason beside its device."""
    out = [HEADER]
    out.append(f"T {{{NAME}: the trim DAC's regular array, typed out by xschem/src/make_trimdac.py:"
               " edit the script, not this file} -400 -360 0 0 0.4 0.4 {}")
    for index, note in enumerate(NOTES):
        out.append(f"T {{{note}}} -400 {-320 + 22 * index} 0 0 0.25 0.25 {{}}")
    for index, (port, kind) in enumerate(PORTS):
        out.append(f"C {{{kind}.sym}} -360 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (inst, nodes, (model, sizes), reason) in enumerate(devices):
        x, y = 60 + PITCH_X * (index % COLUMNS), 60 + PITCH_Y * (index // COLUMNS)
        values = {"name": inst[1:], "model": model, "spiceprefix": "X", "w": sizes["w"], "l": sizes["l"],
                  "ng": sizes["ng"], "m": "1", **{key: sizes[key] for key in ("as", "ad", "ps", "pd")},
                  "format": f'"{MOS_FORMAT}"'}
        attributes = " ".join(f"{key}={value}" for key, value in values.items())
        out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for (pin, dx, dy), node in zip(PINS[model], nodes):
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{inst}_{pin} lab={node}}}")
        out.append(f"T {{{reason}}} {x + 60} {y - 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol():
    """Inputs on the left, the rest on the right, pins in port order (xschem takes the .subckt port
    order from the symbol)."""
    left = [port for port, kind in PORTS if kind == "ipin"]
    right = [port for port, kind in PORTS if kind != "ipin"]
    height = 20 * max(len(left), len(right), 1) + 20
    out = [HEADER, f"P 4 5 -100 -20 100 -20 100 {height} -100 {height} -100 -20 {{}}"]
    for port, kind in PORTS:
        sign, group = (-1, left) if kind == "ipin" else (1, right)
        y = 20 * group.index(port)
        x = 120 * sign
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        out.append(f"L 4 {x} {y} {100 * sign} {y} {{}}")
        out.append(f"T {{{port}}} {90 * sign} {y - 6} 0 {0 if sign < 0 else 1} 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -40 {height - 16} 0 0 0.25 0.25 {{}}")
    out.append("T {@name} -40 -36 0 0 0.25 0.25 {}")
    return "\n".join(out) + "\n"


def main():
    folder = Path(__file__).resolve().parent.parent
    (folder / f"{NAME}.sch").write_text(schematic(array()))
    (folder / f"{NAME}.sym").write_text(symbol())


if __name__ == "__main__":
    main()
