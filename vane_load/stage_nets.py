"""Output stages of a cell's transistor netlist: the channel-connected component of an output and
the gate net of it that drives an arc, found by switch-level evaluation.

A switching input can flip several gates of the component (ebufn_4's TE_B and its inverse). The one
that drives the arc gates the path that conducts to the rail the output moves to.
"""

import re
from dataclasses import dataclass

from vane_load import VaneError

RAIL_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


class StageError(VaneError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    polarity: str


def read_subcircuit(text, cell):
    """Ports and transistors of the subcircuit `cell` in a SPICE netlist, kit or extracted."""
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise StageError(f"subcircuit {cell} not found")
    ports = match.group(1).split()
    devices = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper().startswith("C") and len(fields) == 4:
            continue  # a parasitic capacitor of an extracted netlist: it carries no channel
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise StageError(f"{cell}: cannot read device line {line.strip()!r}")
        model = fields[5].lower()
        if "nfet" in model:
            polarity = "n"
        elif "pfet" in model:
            polarity = "p"
        else:
            raise StageError(f"{cell}: device {fields[0]} is neither nfet nor pfet ({fields[5]})")
        devices.append(Transistor(fields[0], fields[1], fields[2], fields[3], fields[4], polarity))
    return ports, devices


def component(devices, output):
    """Transistors reachable from `output` through drains and sources, stopping at the rails."""
    reached = {output}
    members = []
    frontier = [output]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device in members or net not in (device.drain, device.source):
                continue
            members.append(device)
            for other in (device.drain, device.source):
                if other not in reached and other not in RAIL_LEVELS:
                    reached.add(other)
                    frontier.append(other)
    if not members:
        raise StageError(f"no transistor has a drain or source on {output}")
    return members


def evaluate(devices, pins):
    """Switch-level logic value (0, 1 or None) of every net, with the pins and rails driven.

    A transistor conducts for certain when its gate is at its on level and may conduct when its
    gate is unknown. A net takes a rail's value when a certain path reaches that rail and no
    possible path reaches the other one.
    """
    values = dict(RAIL_LEVELS)
    values.update(pins)
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    driven = set(values)
    for _ in range(len(nets) + 1):
        changed = False
        for net in sorted(nets - driven):
            level = _resolve(devices, values, net, driven)
            if values.get(net) != level:
                values[net] = level
                changed = True
        if not changed:
            return values
    raise StageError("switch-level evaluation does not settle")


def _conducts(device, values):
    gate = values.get(device.gate)
    if gate is None:
        return None
    return gate == (1 if device.polarity == "n" else 0)


def _reached_levels(devices, values, start, driven, certain):
    """Levels of the driven nets that `start` reaches through conducting transistors."""
    seen = {start}
    frontier = [start]
    levels = set()
    while frontier:
        net = frontier.pop()
        for device in devices:
            if net not in (device.drain, device.source):
                continue
            state = _conducts(device, values)
            if state is False or (certain and state is None):
                continue
            other = device.source if net == device.drain else device.drain
            if other in driven:
                levels.add(values[other])
            elif other not in seen:
                seen.add(other)
                frontier.append(other)
    return levels


def _resolve(devices, values, net, driven):
    certain = _reached_levels(devices, values, net, driven, True)
    possible = _reached_levels(devices, values, net, driven, False)
    if possible == {1} and certain == {1}:
        return 1
    if possible == {0} and certain == {0}:
        return 0
    return None


@dataclass(frozen=True)
class OutputStage:
    """The gate net that moves in one arc, state and output edge, and the other gates' levels after it."""
    moving: str
    start: int
    held: dict
    internal: bool


def conducting_gates(devices, values, output, level):
    """Gate nets of the transistors on a path that conducts from `output` to a rail at `level`.

    A path runs through transistors that conduct for certain and ends at the first rail it meets.
    """
    links = {}
    for device in devices:
        if _conducts(device, values):
            for a, b in ((device.drain, device.source), (device.source, device.drain)):
                links.setdefault(a, {}).setdefault(b, []).append(device)
    targets = {rail for rail, rail_level in RAIL_LEVELS.items() if rail_level == level}
    gates = set()

    # depth first over simple paths of nets; output stages hold few enough nets for this
    def walk(net, path, used):
        for other, between in links.get(net, {}).items():
            if other in path:
                continue
            if other in targets:
                gates.update(device.gate for device in used + between)
            elif other not in RAIL_LEVELS:
                walk(other, path | {other}, used + between)

    walk(output, {output}, [])
    return gates


def moving_gate(devices, output, pins, related_pin, start_level, edge, where):
    """The gate net of the output's component that flips when `related_pin` leaves `start_level` and
    gates the path that then conducts to the rail the output moves to on `edge`."""
    members = component(devices, output)
    gates = sorted({device.gate for device in members} - set(RAIL_LEVELS))
    before = evaluate(devices, {**pins, related_pin: start_level})
    after = evaluate(devices, {**pins, related_pin: 1 - start_level})
    unknown = [gate for gate in gates if before.get(gate) is None or after.get(gate) is None]
    if unknown:
        raise StageError(f"{where}: gate nets {unknown} of the output stage have no logic level")
    flipped = [gate for gate in gates if before[gate] != after[gate]]
    level = 1 if edge == "rise" else 0
    if flipped and (after.get(output) != level or before.get(output) == level):
        raise StageError(f"{where}: the output goes from {before.get(output)} to {after.get(output)}, "
                         f"which is no {edge}")

    # a switching input can flip several gates of the stage; Vd is the one on the conducting path
    on_path = conducting_gates(members, after, output, level)
    moving = [gate for gate in flipped if gate in on_path]
    if len(moving) != 1:
        found = ", ".join(moving) if moving else "none"
        off_path = f" (off the conducting path: {', '.join(flipped)})" if flipped and not moving else ""
        raise StageError(f"{where}: expected exactly one moving gate net in the output stage, found {found}"
                         f"{off_path}")
    held = {gate: after[gate] for gate in gates if gate != moving[0]}
    return OutputStage(moving[0], before[moving[0]], held, moving[0] not in pins and moving[0] != related_pin)


def table_key(devices, output, moving, pins):
    """What the dc and ac tables of an output stage depend on, with `moving` swept and `pins` fixed.

    The rest of the cell reaches the output only through the stage's gates. Where every gate but
    `moving` stays at one level across the sweep and no transistor outside the stage has its gate on
    a net of it, the tables are fixed by the output, the stage's transistors, `moving` and those
    levels. Otherwise the key also holds every pin level, so only identical decks share a table.
    """
    members = component(devices, output)
    gates = sorted({device.gate for device in members} - set(RAIL_LEVELS) - {moving})
    nets = {net for device in members for net in (device.drain, device.source)} - set(RAIL_LEVELS)
    low = evaluate(devices, {**pins, moving: 0})
    high = evaluate(devices, {**pins, moving: 1})
    held = tuple((gate, low.get(gate)) for gate in gates)
    fixed = all(low.get(gate) is not None and low.get(gate) == high.get(gate) for gate in gates)
    loaded = any(device.gate in nets for device in devices if device not in members)
    key = (output, tuple(sorted(device.name for device in members)), moving, held)
    if fixed and not loaded:
        return key
    return key + (tuple(sorted(pins.items())),)
