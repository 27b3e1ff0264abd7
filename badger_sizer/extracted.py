import re
from collections import OrderedDict
from dataclasses import dataclass

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
# Magic writes a large area or perimeter with a scale letter, such as 1.2642k
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    probe: str      # ngspice's name of the model instance, as in @m.PROBE[vds]
    path: str       # instance path inside the placed cell, such as xg1_0.xm5 or x12
    nets: tuple     # drain, gate, source, bulk, named in the placed cell's scope


def _lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def _value(word, where):
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"{where}: {word!r} is not a number")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise NetlistError(f"{where}: {word!r} is not a number") from error
    return value * SCALES[match.group(2).lower()] if match.group(2) else value


def subcircuits(text):
    """{name: (ports, [words of each instance line])} of every .subckt."""
    cells, current = OrderedDict(), None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            cells[current][1].append(words)
    return cells


def _split(words):
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return nets[:-1], nets[-1], params


def merge_fingers(text):
    """Fingers of one device joined as one instance, W and the diffusions summed over nf.

    Magic extracts every finger as its own transistor. Fingers with the same nets, L and W
    become one instance with nf fingers, as the netlister writes a device, so a bench keeps
    the junctions on far fewer instances. The kit's corner threshold shift (delvto) scales
    with the instance's w, so at ss and ff the merged instance sees less of it than its
    fingers as drawn. A finger drawn with its source and drain the other way round joins
    with its drain and source areas exchanged.
    """
    out, groups, order, inside = [], {}, [], False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside, groups, order = True, {}, []
            out.append(line)
            continue
        if head == ".ends":
            for key in order:
                out.append(_merged(*groups[key]))
            inside = False
            out.append(line)
            continue
        if inside and head[0] == "x":
            nets, model, params = _split(words)
            if model in MODELS and len(nets) == 4:
                where = f"instance {words[0]}"
                drain, gate, source, bulk = nets
                sizes = {key: _value(params.get(key, "0"), where) for key in ("l", "w", "nf", *SUMMED)}
                sizes["nf"] = sizes["nf"] or 1.0
                if source < drain:
                    drain, source = source, drain
                    sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
                extra = {key: value for key, value in params.items() if key not in sizes}
                if extra:
                    raise NetlistError(f"{where}: parameters {', '.join(sorted(extra))} cannot be merged")
                per_finger = round(sizes["w"] / sizes["nf"], 6)
                key = (model, drain, gate, source, bulk, round(sizes["l"], 6), per_finger)
                if key not in groups:
                    groups[key] = [words[0], key, dict.fromkeys(("w", "nf", *SUMMED), 0.0)]
                    order.append(key)
                total = groups[key][2]
                for name in ("w", "nf", *SUMMED):
                    total[name] += sizes[name]
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def _merged(name, key, total):
    model, drain, gate, source, bulk, length, _ = key
    sizes = " ".join(f"{name}={total[name]:.6g}" for name in SUMMED)
    return (f"{name} {drain} {gate} {source} {bulk} {model} l={length:g} w={total['w']:.6g} "
            f"nf={round(total['nf'])} {sizes}")


def devices(text, cell, instance):
    """Every transistor under one placed cell, with its nets named in that cell's scope."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    found = []

    def walk(name, inner, scope):
        ports, lines = cells[name]
        for words in lines:
            nets, model, _ = _split(words)
            label = words[0].lower()
            local = [scope.get(net, f"{inner}{net}") for net in nets]
            if model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(local):
                    raise NetlistError(f"{inner}{label}: {len(local)} nets for the {len(child_ports)} ports of {model}")
                walk(model, f"{inner}{label}.", dict(zip(child_ports, local)))
            elif model in MODELS:
                path = f"{inner}{label}"
                found.append(Device(f"{instance}.{path}.m{model}", path, tuple(local)))

    walk(cell, "", {port: port for port in cells[cell][0]})
    return found


def shorted(device: Device):
    """A dummy, whose drain and source are one net."""
    return device.nets[0] == device.nets[2]


def flatten(text, top):
    """The subcircuit top with every instance of another subcircuit of the text expanded in place.

    Inner nets and elements take the instance path joined by underscores, as in x1_n. A netlist that is
    flat already comes back with only its top subcircuit.
    """
    bodies, ports, current = {}, {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    if top not in bodies:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    out = [f".subckt {top} {' '.join(ports[top])}"]

    def expand(name, prefix, scope, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests more than 20 deep")
        for words in bodies[name]:
            label = words[0]
            if label[0].lower() == "x":
                nets, model, _ = _split(words)
                local = [scope.get(net, f"{prefix}{net}") for net in nets]
                if model in bodies:
                    if len(local) != len(ports[model]):
                        raise NetlistError(f"{prefix}{label}: {len(local)} nets for the {len(ports[model])} ports "
                                           f"of {model}")
                    expand(model, f"{prefix}{label}_", dict(zip(ports[model], local)), depth + 1)
                    continue
                rest = [word for word in words[1:] if "=" in word]
                out.append(" ".join([f"{prefix}{label}" if prefix else label, *local, model, *rest]))
            elif label[0].lower() in "crl":
                local = [scope.get(net, f"{prefix}{net}") for net in words[1:3]]
                out.append(" ".join([f"{label[0]}{prefix}{label[1:]}" if prefix else label, *local, *words[3:]]))
            elif not label.startswith("."):
                raise NetlistError(f"{prefix}{label}: element {label[0]} cannot be flattened")

    expand(top, "", {port: port for port in ports[top]}, 0)
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"
