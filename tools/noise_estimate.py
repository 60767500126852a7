#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 40e3
BAND = (20.0, 2000.0)
IREF = 100e-9
NOISE_SWEEP = "dec 20 1 1g"
ROOT = Path(__file__).resolve().parents[1]

# sidewall term of the kit's cap_cmim, F per um of perimeter
CMIM_SIDEWALL = 40e-18

# loads outside the IP, as the filter fixture places them
PIN_LOADS = {"out_bp": 0.5e-12, "out_lp": 0.1e-12}

INTEGRATORS = {
    "bp": {"cell": "int_bp", "instance": "xband", "out": "out_bp", "c2l": "bp_c2l",
           "bank": "xband_bank_bank", "hold": "p1", "integrate": "p2"},
    "lp": {"cell": "int_lp", "instance": "xlow", "out": "out_lp", "c2l": "lp_c2l",
           "bank": "xlow_bank_bank", "hold": "p2", "integrate": "p1"},
}
PLATES = {
    "in": "xband_xbranches_in_plate",
    "damp": "xband_xbranches_damp_plate",
    "loop": "xband_xbranches_loop_plate",
    "couple": "xlow_xbranch_couple_plate",
}

# switch states of one clock period, from the start of p1
CLOCK = [("p1", "p1d"), ("p1d",), (), ("p2",), ("p2", "p2d"), ("p2d",), (), ("p1",)]
PHASE_END = {0: "p1", 4: "p2"}
SOURCES = ("vcm", "vin")
OTA_INPUTS = ("e_bp_p1", "e_bp_p2", "e_lp_p1", "e_lp_p2")
OTA_PHASES = {"bp_hold": "e_bp_p1", "bp_integration": "e_bp_p2",
              "lp_integration": "e_lp_p1", "lp_hold": "e_lp_p2"}

KIT_DEVICE = re.compile(r"^(sg13_|npn13|rsil$|rppd$|rhigh$|dantenna$|dpantenna$|ntap1$|ptap1$)")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class EstimateError(Exception):
    pass


def white_psd(variance):
    return 2 * variance / FS


def band_power(psd, f):
    return np.trapezoid(psd, f)


def peak_gain(transfer):
    return float(np.max(np.abs(transfer)))


# netlists

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise EstimateError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def read_subcircuits(text, source):
    """Subcircuits of a netlist by name; the first definition of a name is kept."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = {"name": words[1], "ports": [w for w in words[2:] if "=" not in w],
                       "elements": [], "source": source}
            cells.setdefault(words[1], current)
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "cx":
            current["elements"].append(words)
    return cells


def project_library():
    library = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for name, cell in read_subcircuits(path.read_text(), f"spice/{path.name}").items():
            library.setdefault(name, cell)
    return library


def capacitor_corner(header_text):
    """cap_carea and cap_cpara of the capacitor library that the header selects."""
    match = re.search(r"^\.lib\s+(\S+)\s+(cap_\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise EstimateError("the header selects no capacitor library (a .lib line with a cap_ section)")
    path, section = match.groups()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error.strerror}")
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise EstimateError(f"{path} has no section {section}")
    values = {}
    for name in ("cap_carea", "cap_cpara"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*([-+*/.\deE ]+)$", body.group(1), re.MULTILINE)
        if not found:
            raise EstimateError(f"section {section} of {path} sets no {name}")
        values[name] = float(eval(found.group(1), {"__builtins__": {}}))
    return values


def capacitor_value(model, params, corner):
    """cap_cmim: CJ w l + CJSW 2 (w + l), w and l in um; cparasitic: c times cap_cpara."""
    count = spice_number(params.get("m", "1"))
    if model == "cap_cmim":
        width, length = (1e6 * spice_number(params[key]) for key in ("w", "l"))
        return count * (corner["cap_carea"] * width * length + CMIM_SIDEWALL * 2 * (width + length))
    return count * spice_number(params.get("c", "0")) * corner["cap_cpara"]


def flatten(library, cell, nets, prefix, corner, capacitors, used):
    """Capacitors of a cell with its nets named as the extractor names them (x1/n becomes x1_n)."""
    definition = library[cell]
    used.add(cell)
    local = dict(zip(definition["ports"], nets))

    def net(name):
        if name in local:
            return local[name]
        return "0" if name in ("0", "gnd") else prefix + name

    for words in definition["elements"]:
        if words[0][0] == "c":
            values = [w for w in words[3:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[3:] if "=" in w)
            text = values[0] if values else params.get("c", params.get("value"))
            if text is None:
                raise EstimateError(f"{words[0]} in {cell} has no value")
            capacitors.append({"name": prefix + words[0], "plus": net(words[1]), "minus": net(words[2]),
                               "model": "c", "params": {}, "value": spice_number(text)})
            continue
        pins = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, pins = pins[-1], pins[:-1]
        if model in ("cap_cmim", "cparasitic"):
            capacitors.append({"name": prefix + words[0], "plus": net(pins[0]), "minus": net(pins[1]),
                               "model": model, "params": params,
                               "value": capacitor_value(model, params, corner)})
        elif model in library:
            if len(pins) != len(library[model]["ports"]):
                raise EstimateError(f"{words[0]} in {cell} gives {model} {len(pins)} nets for "
                                    f"{len(library[model]['ports'])} ports")
            flatten(library, model, [net(p) for p in pins], f"{prefix}{words[0]}_", corner, capacitors, used)
        elif not KIT_DEVICE.match(model):
            raise EstimateError(f"{cell} uses {model}, which neither the netlist nor spice/ defines")


def filter_capacitors(netlist_text, corner):
    """Every capacitor of the filter below rieva, taking each cell from the netlist where it holds one."""
    given = read_subcircuits(netlist_text, "netlist")
    library = project_library()
    library.update(given)
    if "rieva" in given:
        raise EstimateError("the netlist holds the top level rieva, which the estimate reads from spice/")
    capacitors, used = [], set()
    ports = library["rieva"]["ports"]
    flatten(library, "rieva", ports, "", corner, capacitors, used)
    for net, load in PIN_LOADS.items():
        capacitors.append({"name": f"cpin_{net}", "plus": net, "minus": "0", "model": "c",
                           "params": {}, "value": load})
    sources = {"netlist": sorted(used & set(given)), "spice": sorted(used - set(given))}
    return capacitors, sources


def ota_cells(netlist_text):
    """The amplifier of each integrator, from its schematic."""
    given = read_subcircuits(netlist_text, "netlist")
    project = project_library()
    cells = {}
    for side, integrator in INTEGRATORS.items():
        for library in (given, project):
            definition = library.get(integrator["cell"])
            amplifiers = [w for w in (definition or {}).get("elements", []) if w[0] == "xamp"]
            if amplifiers:
                cells[side] = [w for w in amplifiers[0][1:] if "=" not in w][-1]
                break
        else:
            raise EstimateError(f"no amplifier xamp found in {integrator['cell']}")
    return cells


# charge model

def switch_table(range_sel):
    """Switches as (name, isolated node, other node or source, phase), in the order that
    attributes the noise of switches opening together: splits first, releases last."""
    table = []
    for side, integrator in INTEGRATORS.items():
        x = integrator["instance"]
        table += [(f"{side}_c4_hold", f"{x}_inm", f"{x}_c4a", integrator["hold"]),
                  (f"{side}_c2_connect", integrator["c2l"], f"{x}_sum", integrator["integrate"])]
    table += [
        ("bp_in_sample", PLATES["in"], "vin", "p1d"),
        ("bp_in_dump", PLATES["in"], "vcm", "p2d"),
        ("bp_damp_reset", PLATES["damp"], "vcm", "p1d"),
        ("bp_damp_sample", PLATES["damp"], "out_bp", "p2d"),
        ("bp_loop_reset", PLATES["loop"], "vcm", "p1d"),
        ("bp_loop_sample", PLATES["loop"], "out_lp", "p2d"),
        ("lp_couple_sample", PLATES["couple"], "out_bp", "p2d"),
        ("lp_couple_dump", PLATES["couple"], "vcm", "p1d"),
    ]
    table += [(f"{side}_sum_reset", f"{i['instance']}_sum", "vcm", i["hold"]) for side, i in INTEGRATORS.items()]
    table += [(f"{side}_c4_reset", f"{i['instance']}_c4a", "vcm", i["integrate"])
              for side, i in INTEGRATORS.items()]
    for side, integrator in INTEGRATORS.items():
        target = integrator["c2l"] if range_sel else integrator["out"]
        table.append((f"{side}_bank", integrator["bank"], target, "static"))
    return table


def required_capacitors():
    for side, integrator in INTEGRATORS.items():
        x = integrator["instance"]
        yield f"C3 of {integrator['cell']}", f"{x}_sum", f"{x}_inm"
        yield f"C4 of {integrator['cell']}", f"{x}_c4a", integrator["out"]
        yield f"C2 of {integrator['cell']}", integrator["c2l"], integrator["out"]
        yield f"the range bank of {integrator['cell']}", integrator["bank"], integrator["out"]
    yield "Cin of int_bp", "xband_sum", PLATES["in"]
    yield "Cd of int_bp", "xband_sum", PLATES["damp"]
    yield "Cc1 of int_bp", "xband_sum", PLATES["loop"]
    yield "Cc2 of int_lp", "xlow_sum", PLATES["couple"]


def filter_nodes(switches):
    return sorted(({s[1] for s in switches} | {s[2] for s in switches}) - set(SOURCES))


def capacitance_matrix(capacitors, nodes):
    """Maxwell matrix of the nodes; every other net counts as ac ground."""
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for capacitor in capacitors:
        i, j = index.get(capacitor["plus"]), index.get(capacitor["minus"])
        if i == j:
            continue
        for k in (i, j):
            if k is not None:
                matrix[k, k] += capacitor["value"]
        if i is not None and j is not None:
            matrix[i, j] -= capacitor["value"]
            matrix[j, i] -= capacitor["value"]
    return matrix


def check_capacitors(capacitors, range_sel):
    nodes = filter_nodes(switch_table(range_sel))
    matrix = capacitance_matrix(capacitors, nodes)
    index = {node: i for i, node in enumerate(nodes)}
    for what, a, b in required_capacitors():
        if -matrix[index[a], index[b]] <= 0:
            raise EstimateError(f"the netlist has no capacitance between {a} and {b} ({what})")


def components(nodes, switches, phases):
    """Groups of nodes and sources joined by closed switches."""
    parent = {name: name for name in list(nodes) + list(SOURCES)}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for _, a, b, phase in switches:
        if phase == "static" or phase in phases:
            parent[root(a)] = root(b)
    groups = {}
    for name in parent:
        groups.setdefault(root(name), set()).add(name)
    return [frozenset(group) for group in groups.values() if group - set(SOURCES)]


def kind(group, closed_loop):
    if group & set(SOURCES):
        return "source"
    if closed_loop and any(i["out"] in group for i in INTEGRATORS.values()):
        return "driven"
    return "floating"


def indicator(groups, nodes):
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(groups)))
    for column, group in enumerate(groups):
        for node in group & set(nodes):
            matrix[index[node], column] = 1
    return matrix


def frozen_charge_covariance(matrix, nodes, before, after, temp_k):
    """Covariance of the island charges that switches leave as they open.

    Each switch's noise band (Ron C, tens of ns) lies far above the OTA loop bandwidth, so the
    OTAs are frozen while the switches open and their outputs are held only by the capacitance
    on them. The little that the OTAs do respond within that band is left out, and it adds a
    few percent of charge, most of it at the C2 switch. Every node is then free (v ~ N(0, kT C^-1)) except that each island of `before`
    without a source keeps its charge, which gives for the islands Q = B'^T C v after the edge
        cov(Q) = kT [B'^T C B' - B'^T C B (B^T C B)^-1 B^T C B']."""
    old = indicator([g for g in before if not g & set(SOURCES)], nodes)
    new = indicator(after, nodes)
    own = new.T @ matrix @ new
    cross = new.T @ matrix @ old
    return BOLTZMANN * temp_k * (own - cross @ np.linalg.solve(old.T @ matrix @ old, cross.T))


def switch_innovations(covariance, groups, opening):
    """Split the edge's covariance into one independent charge vector for each opening switch.

    The switches take turns in table order: each one's vector is the charge its island gets
    given the islands of the switches before it (a Cholesky factor), so the vectors add up to
    the whole covariance. Returns {switch: (vector, kT C_seen)}."""
    residual = covariance.copy()
    scale = max(np.max(np.abs(covariance)), 1e-60)
    innovations = {}
    for name, node, _, _ in opening:
        pivot = next(i for i, group in enumerate(groups) if node in group)
        variance = residual[pivot, pivot]
        vector = residual[:, pivot] / math.sqrt(variance) if variance > 1e-12 * scale else 0 * residual[:, pivot]
        residual -= np.outer(vector, vector)
        innovations[name] = (vector, max(variance, 0.0))
    if np.max(np.abs(residual)) > 1e-9 * scale:
        raise EstimateError("an island is split by a switch that the switch table does not list")
    return innovations


def sampled_system(capacitors, ota_capacitance, range_sel, temp_k):
    """One clock period of charge conservation with ideal OTAs, as
        s(n+1) = A s(n) + B u(n),  out_bp(n) at the end of p2 = C s(n) + D u(n),
    where s holds the charges of the floating islands at the start of p1 and u is the input
    vin, the OTA noise at inm at the end of each phase and one unit kT/C source for each switch.

    In each state of the switches every island keeps its charge, sum_k (C v)_k = Q, and an OTA
    with feedback holds its inm at the noise voltage e. When switches open, each new island
    takes Q = sum_k (C v)_k plus the kT/C charges of frozen_charge_covariance; when switches
    close, the charges of the joined islands add."""
    switches = switch_table(range_sel)
    nodes = filter_nodes(switches)
    extra = [{"plus": f"{INTEGRATORS[side]['instance']}_inm" if pin == "inm" else INTEGRATORS[side]["out"],
              "minus": "0", "value": value}
             for (side, pin), value in ota_capacitance.items()]
    check_capacitors(capacitors, range_sel)
    matrix = capacitance_matrix(capacitors + extra, nodes)
    index = {node: i for i, node in enumerate(nodes)}

    clocked = [s for s in switches if s[3] != "static"]
    inputs = ["x", *OTA_INPUTS, *(s[0] for s in clocked)]
    states = [g for g in components(nodes, switches, CLOCK[0]) if kind(g, True) == "floating"]
    width = len(states) + len(inputs)

    def unit(position):
        vector = np.zeros(width)
        vector[position] = 1
        return vector

    charges = {group: unit(i) for i, group in enumerate(states)}
    seen, output = {}, None
    for step, phases in enumerate(CLOCK):
        groups = components(nodes, switches, phases)
        closed_loop = "p1" in phases or "p2" in phases
        following = CLOCK[(step + 1) % len(CLOCK)]
        opening = [s for s in clocked if s[3] in phases and s[3] not in following]
        after = components(nodes, switches, following)

        if opening or step in PHASE_END:
            voltage = node_voltages(matrix, nodes, groups, charges, closed_loop, step, inputs, width)
            if step == 4:
                output = voltage[index["out_bp"]]

        if opening:
            islands = [g for g in after if kind(g, False) == "floating"]
            covariance = frozen_charge_covariance(matrix, nodes, groups, islands, temp_k)
            innovations = switch_innovations(covariance, islands, opening)
            node_charge = matrix @ voltage
            next_loop = "p1" in following or "p2" in following
            updated = {}
            for column, group in enumerate(islands):
                if kind(group, next_loop) != "floating":
                    continue
                charge = sum(node_charge[index[node]] for node in group - set(SOURCES))
                for name, (vector, _) in innovations.items():
                    charge = charge + vector[column] * unit(len(states) + inputs.index(name))
                updated[group] = charge
            seen.update({name: variance / (BOLTZMANN * temp_k) for name, (_, variance) in innovations.items()})
        else:
            next_loop = "p1" in following or "p2" in following
            updated = {}
            for group in after:
                if kind(group, next_loop) != "floating":
                    continue
                parts = [g for g in groups if g <= group]
                if any(g not in charges for g in parts):
                    raise EstimateError(f"island {sorted(group)} joins a driven node")
                updated[group] = sum(charges[g] for g in parts)
        charges = updated

    if set(charges) != set(states):
        raise EstimateError("the islands at the end of the period differ from those at its start")
    following = np.array([charges[g] for g in states])
    count = len(states)
    return {"a": following[:, :count], "b": following[:, count:], "c": output[:count],
            "d": output[count:], "inputs": inputs, "seen": seen, "matrix": matrix, "nodes": nodes}


def node_voltages(matrix, nodes, groups, charges, closed_loop, step, inputs, width):
    """Voltages of every node as linear functions of the state and the inputs, vcm being 0."""
    index = {node: i for i, node in enumerate(nodes)}
    offset = width - len(inputs)
    unknown = [g for g in groups if kind(g, closed_loop) != "source"]
    column = {node: unknown.index(g) for g in unknown for node in g}
    source = {}
    for group in groups:
        if "vin" in group:
            source.update({node: inputs.index("x") for node in group})
    system = np.zeros((len(unknown), len(unknown)))
    right = np.zeros((len(unknown), width))
    row = 0
    for group in unknown:
        if kind(group, closed_loop) == "floating":
            right[row] = charges[group]
            for node in group:
                for other, k in index.items():
                    if matrix[index[node], k] == 0:
                        continue
                    if other in column:
                        system[row, column[other]] += matrix[index[node], k]
                    elif other in source:
                        right[row, offset + source[other]] -= matrix[index[node], k]
        else:
            side = next(s for s, i in INTEGRATORS.items() if i["out"] in group)
            system[row, column[f"{INTEGRATORS[side]['instance']}_inm"]] = 1
            # the closed-loop states before p1 and p2 take the noise of the phase they lead into
            phase = PHASE_END.get(step, "p1" if step == 7 else "p2")
            right[row, offset + inputs.index(f"e_{side}_{phase}")] = 1
        row += 1
    solved = np.linalg.solve(system, right)
    voltage = np.zeros((len(nodes), width))
    for node, i in index.items():
        if node in column:
            voltage[i] = solved[column[node]]
        elif node in source:
            voltage[i, offset + source[node]] = 1
    return voltage


def transfers(system, f):
    """Transfer of every input to out_bp at the end of p2, H = C (zI - A)^-1 B + D, z = exp(j 2 pi f / FS)."""
    z = np.exp(2j * np.pi * np.asarray(f) / FS)
    identity = np.eye(len(system["a"]))
    result = np.empty((len(z), len(system["inputs"])), dtype=complex)
    for i, point in enumerate(z):
        result[i] = system["c"] @ np.linalg.solve(point * identity - system["a"], system["b"]) + system["d"]
    return {name: result[:, i] for i, name in enumerate(system["inputs"])}


# estimate

GROUPS = {
    "ktc_bp_uvrms": ["bp_sum_reset", "bp_c4_hold", "bp_c4_reset", "bp_c2_connect", "bp_branches"],
    "ktc_lp_uvrms": ["lp_sum_reset", "lp_c4_hold", "lp_c4_reset", "lp_c2_connect", "lp_branch"],
    "ota_bp_uvrms": ["bp_hold", "bp_integration", "bp_slow"],
    "ota_lp_uvrms": ["lp_hold", "lp_integration", "lp_slow"],
}
BRANCHES = {"bp_branches": ["bp_in_sample", "bp_in_dump", "bp_damp_reset", "bp_damp_sample",
                            "bp_loop_reset", "bp_loop_sample"],
            "lp_branch": ["lp_couple_sample", "lp_couple_dump"]}


def slow_density(ota, side):
    """Density below FS/2 at inm, the larger of the two phases at each frequency."""
    first, second = ota[f"{side}_hold"]["slow"], ota[f"{side}_integration"]["slow"]
    return lambda points: np.maximum(first(points), second(points))


def estimate(system, ota, f=None):
    """Input-referred noise of each path in Vrms from 20 Hz to 2 kHz, and the centre gain.

    The kT/C sources are white unit charges per period, scaled by the system. The OTA noise at
    inm is white above FS/2 once sampled, with variance ota[phase]['fast'], and slow below it;
    the slow part is the same noise at the end of p1 and half a period later at the end of p2."""
    if f is None:
        f = np.linspace(*BAND, 4001)
    paths = transfers(system, f)
    centre = peak_gain(transfers(system, np.linspace(0.1, 0.5 * FS, 20001))["x"])
    half = np.exp(1j * np.pi * f / FS)

    power = {}
    for name in system["inputs"]:
        if name in OTA_INPUTS or name == "x":
            continue
        power[name] = band_power(abs(paths[name]) ** 2 * white_psd(1.0), f)
    for phase, name in OTA_PHASES.items():
        power[phase] = band_power(abs(paths[name]) ** 2 * white_psd(ota[phase]["fast"]), f)
    for side in INTEGRATORS:
        combined = paths[f"e_{side}_p1"] + half * paths[f"e_{side}_p2"]
        power[f"{side}_slow"] = band_power(abs(combined) ** 2 * slow_density(ota, side)(f), f)
    for group, members in BRANCHES.items():
        power[group] = sum(power.pop(member) for member in members)
    return {name: math.sqrt(value) / centre for name, value in power.items()}, centre


# noise decks

def deck_nets(groups, side, closed_loop):
    """Net of each node in the OTA deck of one integrator: its own nodes keep a net, while
    sources, the other OTA's output and the other integrator's islands are ac ground."""
    integrator = INTEGRATORS[side]
    own = (f"{integrator['instance']}_", integrator["out"], integrator["c2l"])
    other_out = [i["out"] for s, i in INTEGRATORS.items() if s != side]
    nets = {}
    for group in groups:
        if kind(group, closed_loop) == "source" or group & set(other_out) \
                or not any(node.startswith(own) for node in group):
            name = "vcm"
        elif integrator["out"] in group:
            name = "out"
        elif f"{integrator['instance']}_inm" in group:
            name = "inm"
        else:
            name = min(group).removeprefix(f"{integrator['instance']}_").replace("xcore_", "")
        nets.update({node: name for node in group})
    return nets


def capacitor_line(number, capacitor, plus, minus):
    if capacitor["model"] == "c":
        return f"c{number} {plus} {minus} {capacitor['value']:.6g}"
    params = " ".join(f"{key}={value}" for key, value in capacitor["params"].items())
    return f"x{number} {plus} {minus} {capacitor['model']} {params}"


def phase_circuit(capacitors, side, step, range_sel):
    """Capacitors around one OTA at the end of a phase, with every switch as it is then."""
    switches = switch_table(range_sel)
    groups = components(filter_nodes(switches), switches, CLOCK[step])
    nets = deck_nets(groups, side, True)
    lines, floating = [], set()
    for number, capacitor in enumerate(capacitors):
        plus, minus = (nets.get(capacitor[pin], "0") for pin in ("plus", "minus"))
        if plus == minus or {plus, minus} <= {"0", "vcm"}:
            continue
        lines.append(capacitor_line(number, capacitor, plus, minus))
        floating |= {plus, minus} - {"0", "vcm", "inm", "out"}
    lines += [f"l{net} {net} vcm 1e15" for net in sorted(floating)]
    return lines


def write_deck(folder, phase, lines, ota_cell, header, netlist):
    spectrum = f"{phase}.txt"
    deck = [
        f"rieva ota noise, {phase}",
        f".include {header}",
        f".include {netlist}",
        ".option sparse",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 dc {vcm} ac 1",
        f"iref vdd iref {IREF:g}",
        "xbias iref vbp vbpc vbnc vbn vdd 0 bias",
        f"xamp vcm inm out vbp vbpc vbnc vbn vdd 0 {ota_cell}",
        "* floating nodes get their dc level from huge inductors, which are open at every frequency of the sweep",
        "lfeedback out inm 1e15",
        *lines,
        ".control",
        f"noise v(inm) vcm {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata {spectrum} onoise_spectrum",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, f"{phase}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path, os.path.join(folder, spectrum)


def capacitance_deck(folder, cells, header, netlist):
    """Capacitance at inm and at out of each OTA at 1 MHz, in the band of the switch noise."""
    lines = [
        "rieva ota input and output capacitance",
        f".include {header}",
        f".include {netlist}",
        ".option sparse",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vcm}",
        f"iref vdd iref {IREF:g}",
        "xbias iref vbp vbpc vbnc vbn vdd 0 bias",
    ]
    for side, cell in cells.items():
        lines += [f"x{side} vcm inm_{side} out_{side} vbp vbpc vbnc vbn vdd 0 {cell}",
                  f"vinm_{side} inm_{side} 0 dc {{vcm}} ac 1",
                  f"vout_{side} out_{side} 0 dc {{vcm}} ac 0"]
    lines += [".control", "ac lin 1 1e6 1e6"]
    lines += [f"let inm_{side} = -imag(i(vinm_{side}))/(2*pi*1e6)" for side in cells]
    for side in cells:
        lines += [f"alter @vinm_{side}[acmag]=0", f"alter @vout_{side}[acmag]=1"]
    lines += ["ac lin 1 1e6 1e6"]
    lines += [f"let out_{side} = -imag(i(vout_{side}))/(2*pi*1e6)" for side in cells]
    lines += ["print " + " ".join(f"ac1.inm_{side} ac2.out_{side}" for side in cells), ".endc", ".end"]
    path = os.path.join(folder, "ota_capacitance.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_ngspice(folder, deck):
    log = deck[:-3] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise EstimateError(f"ngspice failed on {deck} (exit {result.returncode}, see {log})")
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^\s*error|aborted|singular", text, re.IGNORECASE | re.MULTILINE):
        raise EstimateError(f"ngspice reported an error on {deck} (see {log})")
    return text


def read_capacitance(text, cells):
    values = {}
    for side in cells:
        for pin in ("inm", "out"):
            found = re.search(rf"\b{pin}_{side}\s*=\s*(\S+)", text)
            value = float(found.group(1)) if found else math.nan
            if not 0 < value < 1e-12:
                raise EstimateError(f"no capacitance at {pin} of the {side} OTA in the ngspice log")
            values[(side, pin)] = value
    return values


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EstimateError(f"no noise spectrum in {path}: {error}")
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise EstimateError(f"{path} holds {data.shape[0]} points")
    f, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise EstimateError(f"{path} holds a density that is not positive")
    if f[0] > 2 or f[-1] < 1e8:
        raise EstimateError(f"{path} spans {f[0]:g} to {f[-1]:g} Hz")
    return f, density


def split_spectrum(f, density):
    fast = f >= FS / 2
    power = density ** 2
    fast_variance = np.trapezoid(power[fast], f[fast])

    def slow(points):
        return np.exp(np.interp(np.log(points), np.log(f), np.log(power)))

    return {"fast": fast_variance, "slow": slow}


def simulate(folder, capacitors, cells, range_sel, header, netlist):
    ota = {}
    for phase in OTA_PHASES:
        side = phase[:2]
        step = 0 if INTEGRATORS[side]["hold" if phase.endswith("hold") else "integrate"] == "p1" else 4
        deck, spectrum = write_deck(folder, phase, phase_circuit(capacitors, side, step, range_sel),
                                    cells[side], header, netlist)
        if os.path.exists(spectrum):
            os.remove(spectrum)
        run_ngspice(folder, deck)
        ota[phase] = split_spectrum(*read_spectrum(spectrum))
    return ota


def range_setting(header_text):
    value = os.environ.get("SIGNOFF_RANGE_SEL")
    if value is None:
        match = re.search(r"^\.param\s+range_sel\s*=\s*(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise EstimateError("range_sel is neither in SIGNOFF_RANGE_SEL nor in the header")
        value = match.group(1)
    try:
        setting = float(value)
    except ValueError:
        raise EstimateError(f"range_sel {value!r} is not a number")
    if setting not in (0, 1):
        raise EstimateError(f"range_sel {value!r} is neither 0 nor 1")
    return int(setting)


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise EstimateError(f"{', '.join(missing)} not set")
        folder = os.environ["SIGNOFF_DIR"]
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        try:
            with open(header) as handle:
                header_text = handle.read()
            with open(netlist) as handle:
                netlist_text = handle.read()
        except OSError as error:
            raise EstimateError(f"cannot read {error.filename}: {error.strerror}")
        given = read_subcircuits(netlist_text, "netlist")
        cells = ota_cells(netlist_text)
        for cell in ("bias", *cells.values()):
            if cell not in given:
                raise EstimateError(f"{netlist} has no subcircuit {cell}")
        range_sel = range_setting(header_text)
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        corner = capacitor_corner(header_text)
        capacitors, sources = filter_capacitors(netlist_text, corner)
        check_capacitors(capacitors, range_sel)

        capacitance = read_capacitance(run_ngspice(folder, capacitance_deck(folder, cells, header, netlist)), cells)
        system = sampled_system(capacitors, capacitance, range_sel, temp_k)
        ota = simulate(folder, capacitors, cells, range_sel, header, netlist)
        contributions, centre = estimate(system, ota)
    except EstimateError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1

    print("noise_estimate: estimated from kT/C and OTA .noise folded at the clock rate, "
          "because ngspice has no periodic noise analysis", file=sys.stderr)
    print(f"noise_estimate: capacitors of {', '.join(sources['netlist']) or 'no cell'} from the netlist, "
          f"of {', '.join(sources['spice'])} from spice/", file=sys.stderr)
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))

    # rounding error of a path that carries nothing is printed as 0
    def microvolts(value):
        return f"{1e6 * value:.4g}" if value > 1e-6 * total else "0"

    print(f"vin_uvrms = {1e6 * total:.4g}")
    for name, members in GROUPS.items():
        print(f"{name} = {microvolts(math.sqrt(sum(contributions[m] ** 2 for m in members)))}")
    for name, value in contributions.items():
        print(f"{name}_uvrms = {microvolts(value)}")
    for name, value in system["seen"].items():
        if name in contributions:
            print(f"{name}_seen_ff = {1e15 * value:.4g}")
    for (side, pin), value in capacitance.items():
        print(f"ota_{side}_{pin}_ff = {1e15 * value:.4g}")
    for phase, parts in ota.items():
        print(f"inm_{phase}_fast_uvrms = {1e6 * math.sqrt(parts['fast']):.4g}")
    print(f"inm_1khz_nv = {1e9 * math.sqrt(slow_density(ota, 'bp')(np.array([1e3]))[0]):.4g}")
    print(f"centre_gain = {centre:.5g}")
    print("estimate = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
