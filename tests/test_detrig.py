"""The detector benches build the detector from its cells, with ammeters on the cells' outputs
(benches/detmeter.spice); their copy must join the cells exactly as spice/qdet.spice does."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# qdet's ports as the detector benches' rig connects them
PORTS = {"vcc": "vcc", "gnd": "0", "en": "en", "vbn": "vbn", "i": "i", "ib": "ib", "q": "q",
         "qb": "qb", "outp": "outp", "outn": "outn"}


def instances(lines):
    found = {}
    for line in lines:
        words = line.split(";")[0].split()
        if words and words[0][0].lower() in "xv" and not words[0].startswith("*"):
            found[words[0].lower()] = [w.lower() for w in words[1:]]
    return found


def qdet():
    text = (ROOT / "spice/qdet.spice").read_text().splitlines()
    start = next(k for k, line in enumerate(text) if line.lower().startswith(".subckt qdet"))
    ports = text[start].split()[2:]
    end = next(k for k in range(start, len(text)) if text[k].lower().startswith(".ends"))
    return ports, instances(text[start + 1:end])


def rig():
    found = instances((ROOT / "benches/detmeter.spice").read_text().splitlines())
    # an ammeter joins its first node to its second: read each cell's output as the summing node
    ammeters = {words[0]: words[1] for name, words in found.items()
                if name.startswith("v") and words[2:] == ["0"]}
    return {name: [ammeters.get(node, node) for node in words]
            for name, words in found.items() if name.startswith("x")}


def test_the_rig_joins_the_cells_as_qdet_does():
    ports, cells = qdet()
    assert set(ports) == set(PORTS)
    copy = rig()
    for name, words in cells.items():
        assert name in copy, f"the rig has no {name}"
        expected = [PORTS.get(word, word) for word in words]
        assert copy[name] == expected, f"{name}: {copy[name]} against {expected}"


def test_a_changed_cell_is_caught():
    _, cells = qdet()
    copy = rig()
    name = next(iter(cells))
    copy[name] = list(reversed(copy[name]))
    expected = [PORTS.get(word, word) for word in cells[name]]
    assert copy[name] != expected
