import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        # xschem comments out the top cell's .subckt and .ends
        if re.match(r"^\*\*\s*\.(subckt|ends)\b", raw, re.I):
            raw = raw.lstrip("*")
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_value(text):
    text = text.strip("'\"")
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u|n|p|m|f|k)?", text, re.I)
    if not match:
        return text
    scale = {None: 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15, "k": 1e3}
    return float(match.group(1)) * scale[match.group(2).lower() if match.group(2) else None]


def read_subckt(path, name):
    """The subcircuit `name` of a SPICE file, with its device lines."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"no netlist {path}")
    lines = join_lines(path.read_text())
    found = None
    for line in lines:
        words = re.findall(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\S+)|\S+""", line)
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            found = Subckt(name, [w for w in words[2:] if "=" not in w], [])
            continue
        if found is None:
            continue
        if head == ".ends":
            return found
        if head.startswith("."):
            continue
        if head[0] not in "xm":
            raise NetlistError(f"{path}: unexpected line in {name}: {line!r}")
        positional = [w for w in words if "=" not in w]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if len(positional) < 3:
            raise NetlistError(f"{path}: device line too short: {line!r}")
        found.instances.append(Instance(words[0], positional[1:-1], positional[-1],
                                        {k.lower(): parse_value(v) for k, v in params.items()}))
    if found is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    raise NetlistError(f"{path}: .subckt {name} has no .ends")
