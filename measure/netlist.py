import os
import re
from typing import NamedTuple


class NetlistError(ValueError):
    pass


class Terminal(NamedTuple):
    name: str
    collector: str
    emitter: str
    model: str


HBT_MODELS = ("npn13g2", "npn13g2_5t")

KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1",
}

GROUND = {"0", "gnd"}


class Subckt(NamedTuple):
    name: str
    ports: list
    instances: list


class Instance(NamedTuple):
    name: str
    nodes: list
    model: str


def is_kit_cell(model):
    return model in KIT_CELLS or model.startswith("sg13_") or model.startswith("sg13g2_")


def hbt_terminals(text, top_lines=None, *, title=False, include_dirs=None, models=HBT_MODELS):
    definitions = {}
    globals_ = set()
    top = _parse(text, definitions, globals_, title, include_dirs, "text")
    if top_lines is not None:
        if not isinstance(top_lines, str):
            top_lines = "\n".join(top_lines)
        top = _parse(top_lines, definitions, globals_, False, include_dirs, "top level")

    found = []
    _flatten(top, "", {}, definitions, globals_, {m.lower() for m in models}, found, ())
    return found


def _flatten(instances, prefix, ports, definitions, globals_, models, found, stack):
    def node(name):
        # ngspice ties gnd to ground even where it is a port wired to another net
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in globals_:
            return name
        return prefix + name

    for instance in instances:
        path = prefix + instance.name
        nodes = [node(n) for n in instance.nodes]
        model = instance.model
        if model in models:
            if len(nodes) < 3:
                raise NetlistError(f"{path}: {model} needs collector, base and emitter nodes")
            found.append(Terminal(path, nodes[0], nodes[2], model))
        elif is_kit_cell(model):
            continue
        elif model in definitions:
            definition = definitions[model]
            if model in stack:
                raise NetlistError(f"{path}: {model} instantiates itself")
            if len(nodes) != len(definition.ports):
                raise NetlistError(f"{path}: {len(nodes)} nodes for {model}, "
                                   f"which has {len(definition.ports)} ports")
            _flatten(definition.instances, path + ".", dict(zip(definition.ports, nodes)),
                     definitions, globals_, models, found, stack + (model,))
        else:
            raise NetlistError(f"{path}: subcircuit {model} is not defined")


def _parse(text, definitions, globals_, title, include_dirs, source, depth=0):
    if depth > 20:
        raise NetlistError(f"{source}: includes nested too deeply")
    top = []
    open_definitions = []
    skipping = None

    for line in _logical_lines(text, title):
        words = _tokens(line)
        if not words:
            continue
        keyword = words[0].lower()

        if skipping:
            if keyword == skipping:
                skipping = None
            continue
        if keyword == ".control":
            skipping = ".endc"
            continue
        if keyword == ".lib" and len(words) == 2:
            skipping = ".endl"
            continue
        if keyword == ".end":
            break

        if keyword in (".include", ".inc"):
            if include_dirs is not None:
                included = _include(words, include_dirs, source)
                if included is not None:
                    path, content = included
                    inner = _parse(content, definitions, globals_, False,
                                   [os.path.dirname(path)] + list(include_dirs), path, depth + 1)
                    (open_definitions[-1].instances if open_definitions else top).extend(inner)
            continue

        words = [word.lower() for word in words]
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            name = words[1]
            if name in definitions or any(d.name == name for d in open_definitions):
                raise NetlistError(f"{source}: subcircuit {name} defined twice")
            ports = _before_parameters(words[2:])
            open_definitions.append(Subckt(name, ports, []))
        elif keyword == ".ends":
            if not open_definitions:
                raise NetlistError(f"{source}: .ends without .subckt")
            definition = open_definitions.pop()
            definitions[definition.name] = definition
        elif keyword == ".global":
            globals_.update(words[1:])
        elif keyword.startswith("x"):
            nodes = _before_parameters(words[1:])
            if not nodes:
                raise NetlistError(f"{source}: instance {keyword} names no subcircuit")
            instance = Instance(keyword, nodes[:-1], nodes[-1])
            (open_definitions[-1].instances if open_definitions else top).append(instance)

    if open_definitions:
        raise NetlistError(f"{source}: .subckt {open_definitions[-1].name} has no .ends")
    return top


def _include(words, include_dirs, source):
    if len(words) < 2:
        raise NetlistError(f"{source}: .include without a file")
    name = os.path.expandvars(words[1].strip("'\""))
    # the kit's model files hold only its own leaf cells
    if "libs.tech" in name.split(os.sep):
        return None
    candidates = [name] if os.path.isabs(name) else [os.path.join(d, name) for d in include_dirs]
    for candidate in candidates:
        if os.path.isfile(candidate):
            with open(candidate, encoding="utf-8", errors="replace") as stream:
                return candidate, stream.read()
    raise NetlistError(f"{source}: included file {name} not found")


def _before_parameters(words):
    names = []
    for word in words:
        if word == "params:" or "=" in word:
            break
        names.append(word)
    return names


def _logical_lines(text, title):
    lines = text.splitlines()
    if title and lines:
        lines = lines[1:]
    joined = []
    for line in lines:
        line = _strip_comment(line)
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    for marker in (";", "//"):
        at = line.find(marker)
        if at >= 0:
            line = line[:at]
    return re.sub(r"\s\$(\s.*)?$", "", line)


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = ""
    depth = 0
    quote = None
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character == "{":
            depth += 1
            current += character
        elif character == "}":
            depth -= 1
            current += character
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens
