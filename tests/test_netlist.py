from pathlib import Path

import numpy as np
import pytest

from measure.netlist import NetlistError, Terminal, hbt_terminals
from measure.raw import RawError, read
from measure.vce import vce_max

CASES = Path(__file__).parent / "cases"

EXPECTED = [
    ("x1.xp.xq1", "x1.o1", "x1.t"),
    ("x1.xp.xq2", "x1.o2", "x1.t"),
    ("x1.xqf", "vccg", "out1"),
    ("x1.xb.xqb", "out1", "x1.mid"),
    ("x2.xp.xq1", "x2.o1", "x2.t"),
    ("x2.xp.xq2", "x2.o2", "x2.t"),
    ("x2.xqf", "vccg", "out2"),
    ("x2.xb.xqb", "out2", "x2.mid"),
    ("xqt", "vccg", "e_top"),
]


def deck_terminals():
    text = (CASES / "hbt_hier.sp").read_text()
    return hbt_terminals(text, title=True, include_dirs=[CASES])


def test_names_from_the_deck():
    assert [tuple(terminal[:3]) for terminal in deck_terminals()] == EXPECTED


def test_names_from_cells_and_top_lines():
    cells = (CASES / "hbt_cells.spice").read_text()
    deck = (CASES / "hbt_hier.sp").read_text().splitlines()
    top = [line for line in deck[1:] if line.lower().startswith(("x", "v", "r"))]
    terminals = hbt_terminals(cells, top_lines=top)
    assert [tuple(terminal[:3]) for terminal in terminals] == EXPECTED
    assert hbt_terminals(cells, top_lines="\n".join(top)) == terminals


def test_ngspice_knows_every_name():
    raw = read(CASES / "hbt_hier.raw")
    for name, collector, emitter, _ in deck_terminals():
        assert raw.has(collector), (name, collector)
        assert raw.has(emitter), (name, emitter)


def test_vce_max_on_the_ngspice_run():
    raw = read(CASES / "hbt_hier.raw")
    terminals = deck_terminals()
    direct = {name: np.max(raw.vector(c) - raw.vector(e)) for name, c, e, _ in terminals}
    worst = max(direct, key=direct.get)
    value, name = vce_max(raw, terminals)
    assert name == worst
    assert value == pytest.approx(direct[worst])

    # the pair devices alone
    pair = [terminal for terminal in terminals if ".xp." in terminal.name]
    value, name = vce_max(raw, pair)
    assert name == max((terminal.name for terminal in pair), key=direct.get)
    assert value == pytest.approx(direct[name])


def test_ground_aliases_and_ports_named_gnd():
    text = """
.subckt cell a b gnd
xq1 a b gnd gnd npn13G2
xq2 a b 0 sub npn13G2
xq3 a b GND 0 npn13g2
.ends
x1 n1 n2 other cell
"""
    terminals = hbt_terminals(text)
    # ngspice ties gnd to ground even where it is a port wired elsewhere
    assert [terminal.emitter for terminal in terminals] == ["0", "0", "0"]
    assert [terminal.collector for terminal in terminals] == ["n1", "n1", "n1"]


def test_kit_cells_are_leaves():
    text = """
.subckt cell a b
xr1 a b 0 rppd w=1u l=2u
xc1 a b cap_cmim w=5u l=5u
xm1 a b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq1 a b 0 0 npn13G2l
xg1 a b sg13g2_inv_1
xp a b 0 pnpMPA
xw a b cparasitic C=1f
.ends
x1 n1 n2 cell
"""
    assert hbt_terminals(text) == []


def test_five_terminal_hbt_and_parameters():
    text = """
X1 c1 b1 e1 0 t1 npn13G2_5t Nx = 4 dtemp={ 2 * 1 }
x2 c2 b2 e2 0 npn13G2 params: Nx=2
"""
    assert hbt_terminals(text) == [
        Terminal("x1", "c1", "e1", "npn13g2_5t"),
        Terminal("x2", "c2", "e2", "npn13g2"),
    ]


def test_control_and_library_sections_are_skipped():
    text = """
.lib corner
xbad a b nothing
.endl corner
x1 c b e 0 npn13G2
.control
xalso a b nothing
.endc
.end
x2 after the end
"""
    assert hbt_terminals(text) == [Terminal("x1", "c", "e", "npn13g2")]


@pytest.mark.parametrize("text, message", [
    ("x1 a b missing\n", "not defined"),
    (".subckt cell a b\nxq1 a b 0 0 npn13G2\n.ends\nx1 a cell\n", "ports"),
    (".subckt cell a b\nxq1 a b 0 0 npn13G2\n", "no .ends"),
    (".subckt cell a b\n.ends\n.subckt cell a b\n.ends\n", "twice"),
    (".subckt cell a b\nx1 a b cell\n.ends\nx1 a b cell\n", "itself"),
    ("+ a b\n", "continuation"),
    ("x1 b c npn13G2\n", "collector, base and emitter"),
])
def test_bad_netlists(text, message):
    with pytest.raises(NetlistError, match=message):
        hbt_terminals(text)


def test_missing_include():
    with pytest.raises(NetlistError, match="not found"):
        hbt_terminals(".include absent.spice\n", include_dirs=[CASES])


class FakeRaw:
    is_complex = False
    path = "fake"
    plotname = "Transient Analysis"

    def __init__(self, vectors):
        self.time = np.arange(len(next(iter(vectors.values()))), dtype=float)
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise RawError(f"no vector {name}")
        return self.vectors[name]


@pytest.mark.parametrize("order", [1, -1])
def test_vce_max_picks_the_worst_in_either_order(order):
    raw = FakeRaw({
        "c1": np.array([2.0, 2.5, 2.0]), "e1": np.array([1.0, 1.0, 1.0]),
        "c2": np.array([2.0, 2.0, 2.7]), "e2": np.array([1.0, 1.0, 1.1]),
    })
    terminals = [("qa", "c1", "e1"), ("qb", "c2", "e2")][::order]
    value, name = vce_max(raw, terminals)
    assert name == "qb"
    assert value == pytest.approx(1.6)


def test_vce_max_window():
    raw = FakeRaw({"c": np.array([3.0, 1.0, 1.2, 1.1]), "e": np.zeros(4)})
    assert vce_max(raw, [("q", "c", "e")], t_start=1.0) == pytest.approx((1.2, "q"))
    assert vce_max(raw, [("q", "c", "e")], t_stop=0.5)[0] == pytest.approx(3.0)


def test_vce_max_reads_ground_as_zero():
    raw = FakeRaw({"c": np.array([1.0, 1.4]), "e": np.array([0.5, 0.5])})
    assert vce_max(raw, [("q1", "c", "0"), ("q2", "c", "gnd"), ("q3", "c", "e")]) == \
        pytest.approx((1.4, "q1"))


def test_vce_max_never_skips_a_missing_node():
    raw = FakeRaw({"c": np.array([1.0, 1.4]), "e": np.array([0.5, 0.5])})
    with pytest.raises(RawError):
        vce_max(raw, [("q1", "c", "e"), ("q2", "c", "x1.gone")])
    with pytest.raises(RawError):
        vce_max(read(CASES / "hbt_hier.raw"), deck_terminals() + [Terminal("x9", "x9.c", "0", "npn13g2")])


def test_vce_max_without_devices():
    with pytest.raises(ValueError):
        vce_max(FakeRaw({"c": np.zeros(2)}), [])
