import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.5n, 25meg, 2e9); any trailing unit letters are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"can't read {text!r} as a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameter(text, name):
    """The value of a .param in a deck; the last definition wins, as in ngspice."""
    found = re.findall(rf"^\.param\b.*?(?<![\w.]){re.escape(name)}\s*=\s*([^\s{{}}]+)", text, re.M | re.I)
    if not found:
        raise ValueError(f"the deck sets no parameter {name}")
    return spice_number(found[-1])
