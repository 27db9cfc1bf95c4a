"""Drain-source stress of every MOS instance in a flattened SPICE hierarchy."""

import re

import numpy as np


class StressError(ValueError):
    pass


LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Kit cells that hold no MOS of ours, so flattening stops there without a definition.
KIT_LEAVES = LV_MODELS + HV_MODELS + (
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap",
    "ptap1", "ntap1", "dantenna", "dpantenna", "bondpad",
)

GROUND = ("0", "gnd")


def _logical_lines(text):
    """Lowercase lines with comments removed and '+' continuations joined."""
    lines = []
    in_control = False
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\$(?:\s|$)", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not line.startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # Keep expressions such as w = {2 * wf} in one token.
    tidy = []
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match.group()), line)
        tidy.append(line)
    return tidy


def _split_instance(line):
    """Name, nodes and model of an X line (the model is its last token without '=')."""
    tokens = line.split()
    positional = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        positional.append(token)
    if len(positional) < 1:
        raise StressError(f"instance without a model: {line!r}")
    return tokens[0], positional[:-1], positional[-1]


def parse_netlist(text):
    """Subcircuits as {name: (ports, instance lines)} and the set of global nodes."""
    subcircuits = {}
    global_nodes = set(GROUND)
    current = None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {tokens[1:2]} inside {current}")
            if len(tokens) < 2:
                raise StressError(".subckt without a name")
            current = tokens[1]
            if current in subcircuits:
                raise StressError(f"subcircuit {current} is defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword.startswith("x") and current is not None:
            subcircuits[current][1].append(line)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return subcircuits, global_nodes


def flatten(netlist_text, top_lines, leaves=KIT_LEAVES):
    """Leaf instances as (path, model, nodes), with nodes named as ngspice writes them."""
    subcircuits, global_nodes = parse_netlist(netlist_text)
    if isinstance(top_lines, str):
        top_lines = [top_lines]
    top = _logical_lines("\n".join(top_lines))
    if not top:
        raise StressError("no top instance")
    for line in top:
        if not line.startswith("x"):
            raise StressError(f"top line is not an X instance: {line!r}")

    found = []

    def visit(lines, prefix, netmap, stack):
        for line in lines:
            name, nodes, model = _split_instance(line)
            path = prefix + name
            nodes = [node if node in global_nodes else netmap(node) for node in nodes]
            nodes = ["0" if node in GROUND else node for node in nodes]
            if model in leaves:
                found.append((path, model, nodes))
                continue
            if model not in subcircuits:
                raise StressError(f"{path}: subcircuit {model} is not defined")
            if model in stack:
                raise StressError(f"{path}: subcircuit {model} instantiates itself")
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise StressError(f"{path}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
            mapping = dict(zip(ports, nodes))
            visit(body, path + ".",
                  lambda node, mapping=mapping, path=path: mapping.get(node, f"{path}.{node}"),
                  stack + (model,))

    visit(top, "", lambda node: node, ())
    return found


def vds_max(netlist_text, top_lines, waveforms, models, leaves=KIT_LEAVES):
    """Largest |v(d) - v(s)| over time of every instance of models: (volts, device path).

    waveforms maps vector names as ngspice writes them (v(xdut.x1.n)) to arrays of one length.
    """
    models = tuple(model.lower() for model in models)
    devices = [device for device in flatten(netlist_text, top_lines, tuple(leaves) + models)
               if device[1] in models]
    if not devices:
        raise StressError(f"no instance of {', '.join(models)}")
    vectors = {key.lower(): value for key, value in waveforms.items()}

    length = None
    worst, worst_path = -1.0, None
    for path, model, nodes in devices:
        if len(nodes) != 4:
            raise StressError(f"{path}: {model} needs four nodes (d g s b), has {len(nodes)}")
        drain_source = []
        for node in (nodes[0], nodes[2]):
            if node == "0":
                drain_source.append(0.0)
                continue
            key = f"v({node})"
            if key not in vectors:
                raise StressError(f"{path}: no waveform {key}")
            values = np.asarray(vectors[key], float)
            if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
                raise StressError(f"{path}: waveform {key} is empty or not finite")
            if length is None:
                length = values.size
            elif values.size != length:
                raise StressError(f"{path}: waveform {key} has {values.size} points, not {length}")
            drain_source.append(values)
        stress = float(np.max(np.abs(np.asarray(drain_source[0]) - drain_source[1])))
        if stress > worst:
            worst, worst_path = stress, path
    return worst, worst_path
