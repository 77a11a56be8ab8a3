# Kit devices of a bench, found by their terminals
#
# An extracted cell renumbers its devices, so a probe such as @m.xcore.xrows.xr4c0.xmp...[vdsat]
# exists only in the schematic. A bench finds a device instead by its model and the nets on its
# gate and channel, which LVS holds the same in both views.

import re
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?", re.IGNORECASE)


class DeviceError(ValueError):
    pass


def logical_lines(text, source="netlist"):
    """Return the lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DeviceError(f"{source}:{number}: continuation with no line before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_fields(line):
    """Split an instance line into name, nets and subcircuit, dropping parameters."""
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 2:
        raise DeviceError(f"cannot read instance line: {line}")
    return fields[0].lower(), [net.lower() for net in fields[1:-1]], fields[-1].lower()


def read_subcircuits(paths):
    """Return {name: (ports, instance lines)} from the netlists, later definitions refused."""
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise DeviceError(f"cannot read {path}: {error}") from error
        current = None
        for line in logical_lines(text, str(path)):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise DeviceError(f"{path}: .subckt {fields[1]} inside .subckt {current}")
                current = fields[1].lower()
                if current in subcircuits:
                    raise DeviceError(f"{path}: a second definition of .subckt {current}")
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise DeviceError(f"{path}: .ends with no .subckt")
                current = None
            elif current is not None and keyword[0] == "x":
                subcircuits[current][1].append(line)
        if current is not None:
            raise DeviceError(f"{path}: .subckt {current} has no .ends")
    return subcircuits


def flatten(subcircuits, top_lines):
    """Return (path, model, nets) for every kit device under the top-level instances."""
    devices = []

    def descend(prefix, subcircuit, mapping, depth):
        if depth > 20:
            raise DeviceError(f"subcircuits nest too deep at {prefix}")
        ports, lines = subcircuits[subcircuit]
        for line in lines:
            name, nets, child = instance_fields(line)
            nets = [mapping.get(net, f"{prefix}{net}") for net in nets]
            if child.startswith(KIT_PREFIX):
                devices.append((f"{prefix}{name}", child, nets))
            elif child in subcircuits:
                child_ports = subcircuits[child][0]
                if len(child_ports) != len(nets):
                    raise DeviceError(f"{prefix}{name} gives {len(nets)} nets to {child}, which has "
                                      f"{len(child_ports)} ports")
                descend(f"{prefix}{name}.", child, dict(zip(child_ports, nets)), depth + 1)
            else:
                raise DeviceError(f"{prefix}{name} uses {child}, which is not defined")

    for line in top_lines:
        name, nets, subcircuit = instance_fields(line)
        if subcircuit not in subcircuits:
            continue
        ports = subcircuits[subcircuit][0]
        if len(ports) != len(nets):
            raise DeviceError(f"{name} gives {len(nets)} nets to {subcircuit}, which has {len(ports)} ports")
        descend(f"{name}.", subcircuit, dict(zip(ports, nets)), 0)
    return devices


def find(devices, model, gate, ends):
    """Return the paths of MOS devices of a model whose gate is gate and whose channel ends include ends.

    ends holds one or two nets, either way round, since an extraction may swap drain and source.
    """
    model = model.lower()
    wanted = [net.lower() for net in ends]
    found = []
    for path, kind, nets in devices:
        if kind != model or len(nets) != 4 or nets[1] != gate.lower():
            continue
        channel = [nets[0], nets[2]]
        if all(net in channel for net in wanted):
            found.append(path)
    return found


def probe(path, model):
    """Return the ngspice name of a kit MOS device, whose model sits one level inside its instance."""
    return f"m.{path}.m{model.lower()}"


def bench_devices(netlists, deck_text):
    """Flatten the top-level instances of a deck over the given netlists."""
    top_lines = [line for line in logical_lines(deck_text, "deck") if line[0] in "xX"]
    return flatten(read_subcircuits(netlists), top_lines)
