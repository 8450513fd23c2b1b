# ---------------------------------------------------------------------------
# kept.py -- routed block netlist against its structural source
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .platform import PlatformError, settings

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z_0-9$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}(?:\[\d+\])?)?\s*\)")
DECLARATIONS = ("input", "output", "inout", "wire", "supply0", "supply1")


class KeptError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    master: str
    pins: dict[str, str]


# ---------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------
def statements(path: Path) -> list[str]:
    if not path.is_file():
        raise KeptError(f"no netlist {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    body = re.search(r"\bmodule\b[^;]*;(.*)\bendmodule\b", text, re.S)
    if not body:
        raise KeptError(f"{path}: no module")
    return [part.strip() for part in body.group(1).split(";") if part.strip()]


def instances(path: Path) -> dict[str, Instance]:
    """Every cell instance of a flat structural netlist, by name."""
    found = {}
    for statement in statements(path):
        if statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise KeptError(f"{path}: unparsed statement {statement[:80]!r}")
        master, name, connections = match.groups()
        pins = {pin: net or "" for pin, net in CONNECTION.findall(connections)}
        leftover = CONNECTION.sub("", connections).replace(",", "").strip()
        if leftover:
            raise KeptError(f"{path}: instance {name}: unparsed connection {leftover[:60]!r}")
        if name in found:
            raise KeptError(f"{path}: instance {name} twice")
        found[name] = Instance(master, pins)
    if not found:
        raise KeptError(f"{path}: no instance")
    return found


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------
def clock_tree(routed: dict[str, Instance], clocks: set[str],
               buffers: dict[str, tuple[str, str]]) -> set[str]:
    """Nets of the clock tree: the clock nets and every net that a clock buffer drives from them."""
    tree = set(clocks)
    grown = True
    while grown:
        grown = False
        for instance in routed.values():
            if instance.master not in buffers:
                continue
            source, drain = buffers[instance.master]
            output = instance.pins.get(drain)
            if instance.pins.get(source) in tree and output and output not in tree:
                tree.add(output)
                grown = True
    return tree


def differences(source: dict[str, Instance], routed: dict[str, Instance], clocks: set[str],
                buffers: dict[str, tuple[str, str]], fillers: set[str]) -> list[str]:
    """What the flow changed beyond taps, fillers and the clock tree; empty when nothing."""
    found = []
    tree = clock_tree(routed, clocks, buffers)

    for name, instance in source.items():
        if name not in routed:
            found.append(f"instance {name} ({instance.master}) is gone")
            continue
        placed = routed[name]
        if placed.master != instance.master:
            found.append(f"instance {name} is {placed.master}, written as {instance.master}")
        for pin in sorted(instance.pins.keys() | placed.pins.keys()):
            written, now = instance.pins.get(pin, ""), placed.pins.get(pin, "")
            if written in clocks and now in tree:
                continue
            if written != now:
                found.append(f"instance {name} pin {pin} is on {now or 'nothing'}, "
                             f"written on {written or 'nothing'}")

    for name, instance in routed.items():
        if name in source:
            continue
        if instance.master in fillers:
            if any(instance.pins.values()):
                found.append(f"added {instance.master} {name} has a signal connection")
        elif instance.master in buffers:
            if not set(instance.pins.values()) <= tree:
                found.append(f"added {instance.master} {name} is off the clock tree")
        else:
            found.append(f"added instance {name} ({instance.master})")
    return found


# ---------------------------------------------------------------------------
# platform roles
# ---------------------------------------------------------------------------
def lef_directions(path: Path, cell: str) -> dict[str, str]:
    text = path.read_text()
    macro = re.search(rf"^MACRO\s+{cell}\s*$(.*?)^END\s+{cell}\s*$", text, re.M | re.S)
    if not macro:
        raise KeptError(f"{path}: no MACRO {cell}")
    return dict(re.findall(r"^\s*PIN\s+(\S+)\s.*?DIRECTION\s+(\w+)", macro.group(1), re.M | re.S))


def roles(platform: Path) -> tuple[dict[str, tuple[str, str]], set[str]]:
    """Clock buffers with their input and output pin, and the cells the flow adds bare."""
    values = settings(platform / "config.mk")
    merged = platform / "lef" / "atr130_merged.lef"
    if not merged.is_file():
        raise KeptError(f"no merged LEF {merged}")
    buffers = {}
    for cell in values.get("CTS_BUF_LIST", "").split():
        directions = lef_directions(merged, cell)
        inputs = [pin for pin, kind in directions.items() if kind == "INPUT"]
        outputs = [pin for pin, kind in directions.items() if kind == "OUTPUT"]
        if len(inputs) != 1 or len(outputs) != 1:
            raise KeptError(f"clock buffer {cell}: expected one input and one output in {merged}")
        buffers[cell] = (inputs[0], outputs[0])
    fillers = set(values.get("TAP_CELL_NAME", "").split()) | set(values.get("FILL_CELLS", "").split())
    return buffers, fillers


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.kept")
    parser.add_argument("source", type=Path)
    parser.add_argument("routed", type=Path)
    parser.add_argument("--clock", action="append", required=True)
    parser.add_argument("--platform", type=Path, default=Path("build/atr130"))
    args = parser.parse_args(argv)
    try:
        buffers, fillers = roles(args.platform)
        source, routed = instances(args.source), instances(args.routed)
        found = differences(source, routed, set(args.clock), buffers, fillers)
    except (KeptError, PlatformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    added = Counter(instance.master for name, instance in routed.items() if name not in source)
    print(f"{args.routed}: {len(source)} written instances, added "
          + (", ".join(f"{count} {master}" for master, count in sorted(added.items())) or "none"))
    for line in found:
        print(f"  {line}")
    print("netlist kept as written" if not found else f"{len(found)} changes to the written netlist")
    return 1 if found else 0


if __name__ == "__main__":
    raise SystemExit(main())
