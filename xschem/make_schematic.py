#!/usr/bin/env python3
"""Types out an xschem schematic and symbol from a cell's device list.

Each xschem/src/CELL.cir holds one .subckt with the kit's devices, one a line, and the reason for
each size after a semicolon. This script places the devices on a grid, joins their pins by net
labels, writes the reason beside each device, and writes xschem/CELL.sch and xschem/CELL.sym.
The .sch and .sym files of those cells are generated: edit the .cir and run `make schematics`.

The cells in DRAWN (inbuf, divider, outbuf, bias, sequencer, gilbert, detfilt, strongarm,
sampler_load and detcouple) are drawn in xschem as circuits: xschem/CELL.sch is their source, they
have no device list, and this script refuses them so that a stray .cir cannot overwrite a drawing.
Their .sym files were written by this script and are kept as they are. The one cell still typed out
is the trim DAC (trimdac.cir, itself typed out by src/make_trimdac.py).
"""
import re
import sys
from pathlib import Path

# symbol, pin names in the order the .cir lists nodes, pin offsets, the attribute names after the nodes
DEVICES = {
    "npn13G2": ("sg13g2_pr/npn13G2.sym", [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", [("P", 0, -30), ("M", 0, 30), ("body", None, None)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [("P", 0, -30), ("M", 0, 30), ("body", None, None)]),
    "rsil": ("sg13g2_pr/rsil.sym", [("P", 0, -30), ("M", 0, 30), ("body", None, None)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [("PLUS", 0, -30), ("MINUS", 0, 30)]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
}
DRAWN = {"inbuf", "divider", "outbuf", "bias", "sequencer", "gilbert", "detfilt", "strongarm", "sampler_load", "detcouple"}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
COLUMNS = 6
PITCH_X, PITCH_Y = 420, 260
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"


def read_cir(path):
    """The cell's name, ports with directions, devices and its free comment lines."""
    text = path.read_text()
    lines, joined = [], ""
    for raw in text.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name, ports, directions, devices, notes = None, [], {}, [], []
    for line in lines:
        body, _, reason = line.partition(";")
        words = body.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == "*.pininfo":
            for word in words[1:]:
                port, _, kind = word.partition(":")
                directions[port] = {"i": "ipin", "o": "opin", "b": "iopin"}[kind.lower()]
        elif head.startswith("*"):
            notes.append(line.lstrip("* ").rstrip())
        elif head == ".ends":
            break
        elif head[0] == "x":
            params = {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            if model not in DEVICES:
                raise SystemExit(f"{path}: {words[0]}: unknown device {model}")
            devices.append((words[0], plain[:-1], model, params, reason.strip()))
        else:
            raise SystemExit(f"{path}: can't read {line!r}")
    if name is None:
        raise SystemExit(f"{path}: no .subckt")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise SystemExit(f"{path}: no *.pininfo direction for {' '.join(missing)}")
    return name, ports, directions, devices, notes


def attributes(name, model, nodes, params, pins):
    values = {"name": name[1:], "model": model, "spiceprefix": "X"}
    for (pin, _, _), node in zip(pins, nodes):
        if pin == "body":
            values["body"] = node
    if model == "npn13G2":
        values["Nx"] = params.get("Nx", "1")
    elif model == "cparasitic":
        values["C"] = params.get("C", params.get("c", "1f"))
    elif model.startswith("sg13"):
        values.update(w=params["w"], l=params["l"], ng=params.get("ng", "1"), m="1",
                      **{key: params[key] for key in ("as", "ad", "ps", "pd")})
        values["format"] = f'"{MOS_FORMAT}"'
    else:
        values.update(w=params["w"], l=params["l"], m="1")
        if "b" in params:
            values["b"] = params["b"]
    extra = set(params) - set(values) - {"c"}
    if extra:
        raise SystemExit(f"{name}: parameters {sorted(extra)} have no place in the symbol")
    return " ".join(f"{key}={value}" for key, value in values.items())


def schematic(name, ports, directions, devices, notes):
    out = [HEADER + "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}"]
    out.append(f"T {{{name}: generated by make_schematic.py from src/{name}.cir}} -400 -360 0 0 0.4 0.4 {{}}")
    for index, note in enumerate(notes):
        out.append(f"T {{{escape(note)}}} -400 {-320 + 22 * index} 0 0 0.25 0.25 {{}}")
    for index, port in enumerate(ports):
        y = 40 * index
        out.append(f"C {{{directions[port]}.sym}} -360 {y} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (inst, nodes, model, params, reason) in enumerate(devices):
        symbol, pins = DEVICES[model]
        if len(nodes) != len(pins):
            raise SystemExit(f"{inst}: {model} takes {len(pins)} nodes, has {len(nodes)}")
        x, y = 60 + PITCH_X * (index % COLUMNS), 60 + PITCH_Y * (index // COLUMNS)
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(inst, model, nodes, params, pins)}}}")
        for (pin, dx, dy), node in zip(pins, nodes):
            if dx is None:
                continue
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{inst}_{pin} lab={node}}}")
        if reason:
            out.append(f"T {{{escape(reason)}}} {x + 60} {y - 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol(name, ports, directions):
    left = [port for port in ports if directions[port] == "ipin"]
    right = [port for port in ports if directions[port] != "ipin"]
    height = 20 * max(len(left), len(right), 1) + 20
    out = [HEADER + f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}\nV {{}}\nS {{}}\nE {{}}"]
    out.append(f"P 4 5 -100 -20 100 -20 100 {height} -100 {height} -100 -20 {{}}")
    # pins in port order, since xschem takes the .subckt port order from the symbol
    for port in ports:
        sign, group = (-1, left) if directions[port] == "ipin" else (1, right)
        y = 20 * group.index(port)
        x = 120 * sign
        kind = {"ipin": "in", "opin": "out", "iopin": "inout"}[directions[port]]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={kind}}}")
        out.append(f"L 4 {x} {y} {100 * sign} {y} {{}}")
        out.append(f"T {{{port}}} {90 * sign} {y - 6} 0 {0 if sign < 0 else 1} 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -40 {height - 16} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -40 -36 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


def escape(text):
    return re.sub(r"([{}\\])", r"\\\1", text)


def main(paths):
    for source in map(Path, paths):
        name, ports, directions, devices, notes = read_cir(source)
        if name in DRAWN:
            raise SystemExit(f"{source}: {name} is drawn in xschem/{name}.sch, not typed out")
        folder = source.parent.parent
        (folder / f"{name}.sch").write_text(schematic(name, ports, directions, devices, notes))
        (folder / f"{name}.sym").write_text(symbol(name, ports, directions))


if __name__ == "__main__":
    main(sys.argv[1:])
