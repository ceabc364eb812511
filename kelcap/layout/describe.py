"""Cell descriptions from TOML files, and the checks that every description must pass before it is drawn."""

import tomllib
from pathlib import Path

from .. import kit
from ..cells import Cap, Cell, Group, Mos
from . import rules
from .draw import LayoutError, nm

GROUP_KEYS = {"name", "device", "finger_w", "length", "source", "devices", "matched", "well"}
MOS_KEYS = {"name", "drain", "gate", "fingers"}
CAP_KEYS = {"name", "plus", "minus", "w", "l"}


def _fields(entry, keys, where):
    if not isinstance(entry, dict):
        raise LayoutError(f"{where} must be a table")
    unknown = set(entry) - keys
    if unknown:
        raise LayoutError(f"{where} has unknown keys {sorted(unknown)}")
    return entry


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"no description file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path} is no valid TOML: {error}") from None
    try:
        _fields(data, {"name", "ports", "group", "cap"}, path.name)
        groups = []
        for entry in data["group"]:
            entry = dict(_fields(entry, GROUP_KEYS, f"{path.name} group"))
            entry["devices"] = tuple(Mos(**_fields(mos, MOS_KEYS, f"{path.name} device")) for mos in entry["devices"])
            groups.append(Group(**entry))
        caps = tuple(Cap(**_fields(cap, CAP_KEYS, f"{path.name} cap")) for cap in data.get("cap", []))
        cell = Cell(data["name"], tuple(data["ports"]), tuple(groups), caps)
    except (KeyError, TypeError) as error:
        raise LayoutError(f"{path.name} is incomplete: {error}") from None
    check(cell)
    return cell


def _on_grid(value, step=10):
    return isinstance(value, (int, float)) and abs(value * 1000 - nm(value)) < 1e-6 and nm(value) % step == 0


def _problems(cell):
    if not cell.name or not cell.name.isidentifier():
        yield f"the cell name {cell.name!r} is no identifier"
    if not cell.groups:
        yield "there are no transistor rows"
    if len(set(cell.ports)) != len(cell.ports) or not cell.ports:
        yield "the ports must be given, each once"
    names = [group.name for group in cell.groups]
    if len(set(names)) != len(names):
        yield "two rows share a name"
    devices = [mos.name for group in cell.groups for mos in group.devices] + [cap.name for cap in cell.caps]
    if len(set(devices)) != len(devices):
        yield "two devices share a name"

    for group in cell.groups:
        where = f"row {group.name}"
        if group.device not in (kit.NMOS, kit.PMOS):
            yield f"{where}: unknown device {group.device!r}"
        if not _on_grid(group.finger_w) or nm(group.finger_w) < rules.MIN_FINGER_W:
            yield f"{where}: finger_w {group.finger_w} must be at least {rules.MIN_FINGER_W / 1000} um, in 10 nm steps"
        if not _on_grid(group.length) or nm(group.length) < nm(kit.L_MIN.get(group.device, 0.13)):
            yield f"{where}: length {group.length} must be at least the kit's minimum, in 10 nm steps"
        if not group.is_pmos and group.bulk != "VSS":
            yield f"{where}: an NMOS row sits in the substrate, so its bulk must be VSS, not {group.bulk!r}"
        if not group.devices:
            yield f"{where} has no devices"
        for mos in group.devices:
            if not isinstance(mos.fingers, int) or mos.fingers <= 0 or mos.fingers % 2:
                yield f"{where}: {mos.name} needs an even finger count above zero, not {mos.fingers!r}"
            if not all(isinstance(net, str) and net for net in (mos.drain, mos.gate)):
                yield f"{where}: {mos.name} has an empty net"
        if not group.source:
            yield f"{where} has no source net"

    for cap in cell.caps:
        if not all(_on_grid(side) and nm(side) >= rules.MIM_MIN for side in (cap.w, cap.l)):
            yield f"cap {cap.name}: w and l must be at least {rules.MIM_MIN / 1000} um, in 10 nm steps"
        elif not rules.MIM_MIN_AREA <= nm(cap.w) * nm(cap.l) <= rules.MIM_MAX_AREA:
            yield f"cap {cap.name}: the area lies outside the kit's range"
        if not (cap.plus and cap.minus) or cap.plus == cap.minus:
            yield f"cap {cap.name}: plus and minus must be two nets"

    wired = {net for group in cell.groups for net in (group.source, group.bulk, group.dummy_gate)}
    wired |= {net for group in cell.groups for mos in group.devices for net in (mos.drain, mos.gate)}
    wired |= {net for cap in cell.caps for net in (cap.plus, cap.minus)}
    for port in cell.ports:
        if port not in wired:
            yield f"the port {port} reaches no device"


def check(cell):
    problems = list(_problems(cell))
    if problems:
        raise LayoutError(f"{cell.name}: " + "; ".join(problems))
    return cell
