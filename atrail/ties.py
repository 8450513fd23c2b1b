# ---------------------------------------------------------------------------
# ties.py -- well ties of a drawn cell, from Magic's extraction
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from atrail import cells, characterise, flow

KIT           = "sky130A"
WELL_LAYERS   = ("nw", "pw")
MAGIC_SECONDS = 120

# .ext lines that carry nothing about which labels share a net
UNUSED = {"timestamp", "version", "style", "scale", "resistclasses", "parameters",
          "cap", "subcap", "attr", "resist", "distance", "rnode", "adjust"}
DEVICES = {"device", "fet"}
HIERARCHY = {"use", "merge", "killnode", "abstract"}


class TiesError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# extraction
# ---------------------------------------------------------------------------

def extract(cell: str, build: Path = flow.BUILD, run: Path | None = None) -> Path:
    """Extract the built GDS of a cell in Magic; returns the .ext file."""
    gds = (build / "gds" / f"{cell}.gds").resolve()
    if not gds.exists():
        raise TiesError(f"cell {cell}: no layout {gds} (make layout writes it)")
    folder = (run or build / "ties" / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ext = folder / f"{cell}.ext"
    ext.unlink(missing_ok=True)

    runner = folder / "extract.tcl"
    runner.write_text(
        "if {[catch {\n"
        f"    gds read {{{gds}}}\n"
        f"    if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{\n"
        f"        error \"no cell {cell} in the GDS\"\n"
        "    }\n"
        f"    load {cell}\n"
        "    select top cell\n"
        "    extract path .\n"
        "    extract all\n"
        "} message]} {\n"
        "    puts stderr \"ties error: $message\"\n"
        "    exit 1\n"
        "}\n"
        "quit -noprompt\n")

    log = folder / f"{cell}.log"
    try:
        result = flow.magic(runner, log, MAGIC_SECONDS)
    except FileNotFoundError:
        raise TiesError(f"cell {cell}: magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TiesError(f"cell {cell}: Magic took over {MAGIC_SECONDS} s "
                        f"to extract {gds}") from None

    if result.returncode != 0 or not ext.exists():
        raise TiesError(f"cell {cell}: Magic failed to extract {gds} "
                        f"(exit {result.returncode}, log {log})")
    line = flow.complaint(result)
    if line:
        raise TiesError(f"cell {cell}: Magic complained while extracting {gds}: {line} (log {log})")
    return ext


# ---------------------------------------------------------------------------
# .ext reading
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Extraction:
    path: Path
    ports: dict[str, set[str]]
    nets: tuple[frozenset[str], ...]
    devices: int = 0

    def net(self, name: str) -> frozenset[str]:
        for net in self.nets:
            if name in net:
                return net
        return frozenset({name})


def numbers(tokens: list[str], kinds: str) -> bool:
    try:
        for token, kind in zip(tokens, kinds, strict=True):
            int(token) if kind == "i" else float(token)
    except ValueError:
        return False
    return True


def read_ext(path: Path, cell: str) -> Extraction:
    """Port labels and the nets that join label names, from a flat .ext file."""
    if not path.exists():
        raise TiesError(f"cell {cell}: no extraction {path}")
    parent: dict[str, str] = {}

    def root(name: str) -> str:
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    ports: dict[str, set[str]] = {}
    tech = None
    devices = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"cell {cell}: {path} line {number}"
        try:
            tokens = shlex.split(line)
        except ValueError as error:
            raise TiesError(f"{where}: unreadable ({error})") from None
        if not tokens:
            continue
        keyword = tokens[0]

        # labels and nets
        if keyword == "tech" and len(tokens) == 2:
            tech = tokens[1]
        elif keyword == "port" and len(tokens) == 8 and numbers(tokens[2:7], "iiiii"):
            ports.setdefault(tokens[1], set()).add(tokens[7])
            root(tokens[1])
        elif (keyword in ("node", "substrate") and len(tokens) >= 7
              and numbers(tokens[2:6], "ifii") and numbers(tokens[7:], "i" * len(tokens[7:]))):
            root(tokens[1])
        elif keyword == "equiv" and len(tokens) == 3:
            parent[root(tokens[1])] = root(tokens[2])
        elif keyword in DEVICES and len(tokens) >= 3:
            devices += 1

        # everything else
        elif keyword in HIERARCHY:
            raise TiesError(f"{where}: '{keyword}' belongs to a hierarchical layout; "
                            "the check reads a flat cell")
        elif keyword not in UNUSED:
            raise TiesError(f"{where}: cannot read {line.strip()[:80]!r}")

    if tech is None:
        raise TiesError(f"cell {cell}: {path} has no tech line")
    if tech != KIT:
        raise TiesError(f"cell {cell}: {path} was extracted for {tech}, not {KIT}")
    if not ports:
        raise TiesError(f"cell {cell}: {path} has no port labels")

    groups: dict[str, set[str]] = {}
    for name in parent:
        groups.setdefault(root(name), set()).add(name)
    nets = tuple(frozenset(names) for names in groups.values())
    return Extraction(path, ports, nets, devices)


# ---------------------------------------------------------------------------
# judging
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    cell: str
    path: Path
    figures: dict[str, int]
    findings: tuple[str, ...]


def judge(cell: str, ties: dict[str, str], extraction: Extraction) -> Verdict:
    """Each declared well on its own rail, and no net holding two supplies."""
    path = extraction.path
    for name in sorted(set(ties) | set(ties.values())):
        if name not in extraction.ports:
            raise TiesError(f"cell {cell}: {path} has no port label {name}")
    for port, layers in sorted(extraction.ports.items()):
        on_well = bool(layers & set(WELL_LAYERS))
        if port in ties and not on_well:
            raise TiesError(f"cell {cell}: {path}: port {port} is labelled on "
                            f"{', '.join(sorted(layers))}, not on a well")
        if port not in ties and on_well:
            raise TiesError(f"cell {cell}: {path}: port {port} is drawn on a well, "
                            "and the cell declares no tie for it")

    findings = []
    wells_tied = True
    for well, rail in sorted(ties.items()):
        if rail not in extraction.net(well):
            wells_tied = False
            others = sorted(extraction.net(well) & set(extraction.ports) - {well})
            joined = f", only to {', '.join(others)}" if others else ""
            findings.append(f"{well} is not joined to {rail}{joined}")

    supplies_apart = True
    supplies = [port for port in extraction.ports if port in cells.SUPPLIES]
    for net in extraction.nets:
        held = sorted(port for port in supplies if port in net)
        if len({ties.get(port, port) for port in held}) > 1:
            supplies_apart = False
            findings.append(f"{', '.join(held)} are one net")
    figures = {"wells_tied": int(wells_tied), "supplies_apart": int(supplies_apart)}
    return Verdict(cell, path, figures, tuple(findings))


def judge_fill(cell: str, extraction: Extraction) -> Verdict:
    """Rails apart, each well on a net of its own, and no device."""
    path = extraction.path
    for name in cells.SUPPLIES:
        if name not in extraction.ports:
            raise TiesError(f"cell {cell}: {path} has no port label {name}")
    others = sorted(set(extraction.ports) - set(cells.SUPPLIES))
    if others:
        raise TiesError(f"cell {cell}: {path} labels {', '.join(others)}, "
                        "but a filler has the supply ports alone")
    for port, layers in sorted(extraction.ports.items()):
        on_well = bool(layers & set(WELL_LAYERS))
        if on_well != (port in cells.WELLS):
            where = "a well" if on_well else ", ".join(sorted(layers))
            raise TiesError(f"cell {cell}: {path}: port {port} is labelled on {where}")

    findings = []
    rails_apart = "VGND" not in extraction.net("VPWR")
    if not rails_apart:
        findings.append("VPWR and VGND are one net")
    wells_alone = True
    for well in cells.WELLS:
        joined = sorted(extraction.net(well) & set(extraction.ports) - {well})
        if joined:
            wells_alone = False
            findings.append(f"{well} is joined to {', '.join(joined)}")
    if extraction.devices:
        findings.append(f"{extraction.devices} device{'' if extraction.devices == 1 else 's'} extracted")

    figures = {"rails_apart": int(rails_apart), "wells_alone": int(wells_alone),
               "devices": extraction.devices}
    return Verdict(cell, path, figures, tuple(findings))


def declared(cell: str, root: Path = cells.ROOT) -> dict[str, str]:
    path, ties = cells.ties(cell, root)
    if not ties:
        raise TiesError(f"cell {cell}: {path} declares no ties")
    return ties


def same_ports(cell: str, extraction: Extraction, netlist: Path) -> None:
    """The signed-off netlist of the cell has the ports that the layout labels."""
    try:
        ports = set(characterise.subckt_ports(cell, None, netlist))
    except characterise.CharacteriseError as error:
        raise TiesError(str(error)) from None
    labels = set(extraction.ports)
    if ports != labels:
        raise TiesError(f"cell {cell}: the ports of {netlist} ({' '.join(sorted(ports))}) "
                        f"differ from the port labels of {extraction.path} "
                        f"({' '.join(sorted(labels))})")


def check(cell: str, build: Path = flow.BUILD, root: Path = cells.ROOT,
          netlist: Path | None = None, run: Path | None = None) -> Verdict:
    """A filler is judged to tie nothing, any other cell to tie what it declares."""
    path, data = cells.description(cell, root)
    filler = data.get("kind") == "fill"
    if filler and cells.read_ties(cell, path, data):
        raise TiesError(f"cell {cell}: {path} declares ties, which a filler must not have")
    ties = None if filler else declared(cell, root)

    extraction = read_ext(extract(cell, build, run), cell)
    if netlist is not None:
        same_ports(cell, extraction, netlist)
    return judge_fill(cell, extraction) if filler else judge(cell, ties, extraction)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.ties")
    parser.add_argument("cell")
    parser.add_argument("--build", type=Path, default=flow.BUILD)
    parser.add_argument("--run", type=Path, help="run folder (default: build/ties/CELL)")
    parser.add_argument("--netlist", type=Path, help="extracted netlist that must have the same ports")
    args = parser.parse_args(argv)

    try:
        verdict = check(args.cell, args.build, netlist=args.netlist, run=args.run)
    except (TiesError, cells.CellError, flow.FlowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A tie that is judged wrong still exits 0: its figures fail the spec rows,
    # while a non-zero exit would read as a check that could not run.
    for finding in verdict.findings:
        print(f"ties: cell {verdict.cell}: {finding} in {verdict.path}", file=sys.stderr)
    for name, value in verdict.figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
