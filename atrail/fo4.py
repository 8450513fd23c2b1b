# ---------------------------------------------------------------------------
# fo4.py -- fan-out-of-four inverter bench against kit cells
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from atrail import characterise, models, spice
from atrail.corners import corner as find_corner

PERIOD_NS = 2.0
EDGE_PS = 40
STOP_NS = 3 * PERIOD_NS
PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")


class BenchError(RuntimeError):
    pass


def port_order(netlist: Path, cell: str, corner: str) -> list[str]:
    ports = characterise.subckt_ports(cell, corner, netlist)
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise BenchError(f"cell {cell}: {netlist} has no port {', '.join(missing)}")
    return ports


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def fanout(cell: str, ports: list[str], bench: dict, node: str, name: str, count: int = 3) -> list[str]:
    """Copies on a node besides the next stage, each loaded by four more."""
    lines = []
    for index in range(count):
        lines.append(instance(f"{name}_side{index}", cell, ports, {**bench, "A": node, "Y": f"{name}_s{index}"}))
        for far in range(4):
            lines.append(instance(f"{name}_far{index}_{far}", cell, ports,
                                  {**bench, "A": f"{name}_s{index}", "Y": f"{name}_f{index}_{far}"}))
    return lines


def deck(cell: str, netlist: Path, corner_name: str) -> str:
    """An inverter driven by a fan-out-of-four stage and loaded by four copies."""
    corner = find_corner(corner_name)
    ports = port_order(netlist, cell, corner.name)
    bench = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}
    dut = {"VPWR": "vdut", "VGND": "0", "VPB": "vdut", "VNB": "0"}
    lines = [
        f"* fan-out-of-four bench: {cell} at {corner.name}",
        models.trimmed_include(corner.process).rstrip(),
        f'.include "{netlist.resolve()}"',
        f".temp {corner.temp}",
        ".option seed=1",
        f"Vdd vdd 0 {corner.vdd}",
        f"Vdut vdut 0 {corner.vdd}",
        f"Vin in 0 PULSE(0 {corner.vdd} 0.2n {EDGE_PS}p {EDGE_PS}p "
        f"{PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
    ]

    # Two shaping stages in front of the device under test.  Every stage drives
    # four copies and every copy drives four more, so the edge at a is shaped
    # and loaded as the edge at y is, Miller charge of the next stage included.
    lines.append(instance("first", cell, ports, {**bench, "A": "in", "Y": "pre"}))
    lines += fanout(cell, ports, bench, "pre", "first")
    lines.append(instance("shape", cell, ports, {**bench, "A": "pre", "Y": "a"}))
    lines += fanout(cell, ports, bench, "a", "shape")
    lines.append(instance("dut", cell, ports, {**dut, "A": "a", "Y": "y"}))
    lines += fanout(cell, ports, bench, "y", "dut", count=4)

    half = corner.vdd / 2
    start, stop = PERIOD_NS, 2 * PERIOD_NS
    lines += [
        ".control",
        f"tran 1p {STOP_NS}n",
        f"meas tran tplh trig v(a) val={half} fall=2 targ v(y) val={half} rise=2",
        f"meas tran tphl trig v(a) val={half} rise=2 targ v(y) val={half} fall=2",
        f"meas tran charge integ i(Vdut) from={start}n to={stop}n",
        f"meas tran slew_rise trig v(a) val={0.2 * corner.vdd} rise=2 targ v(a) val={0.8 * corner.vdd} rise=2",
        f"meas tran slew_fall trig v(a) val={0.8 * corner.vdd} fall=2 targ v(a) val={0.2 * corner.vdd} fall=2",
        f"meas tran out_rise trig v(y) val={0.2 * corner.vdd} rise=2 targ v(y) val={0.8 * corner.vdd} rise=2",
        f"meas tran out_fall trig v(y) val={0.8 * corner.vdd} fall=2 targ v(y) val={0.2 * corner.vdd} fall=2",
        "let slew_rise_ps = slew_rise * 1e12",
        "let slew_fall_ps = slew_fall * 1e12",
        "let out_rise_ps = out_rise * 1e12",
        "let out_fall_ps = out_fall * 1e12",
        'echo "@ input_slew_rise_ps $&slew_rise_ps"',
        'echo "@ input_slew_fall_ps $&slew_fall_ps"',
        'echo "@ output_slew_rise_ps $&out_rise_ps"',
        'echo "@ output_slew_fall_ps $&out_fall_ps"',
        f"let energy = -charge * {corner.vdd} * 1e15",
        "let tplh_ps = tplh * 1e12",
        "let tphl_ps = tphl * 1e12",
        'echo "@ tplh_ps $&tplh_ps"',
        'echo "@ tphl_ps $&tphl_ps"',
        'echo "@ cycle_energy_fj $&energy"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(cells: list[str], corner_name: str, extracted: Path, runs: Path,
            workers: int | None = None) -> dict[str, dict[str, float]]:
    jobs = [spice.Job(f"fo4_{cell}_{corner_name}", deck(cell, extracted / f"{cell}.spice", corner_name),
                      cell, corner_name, ("tplh_ps", "tphl_ps", "cycle_energy_fj", "input_slew_rise_ps",
                                          "input_slew_fall_ps", "output_slew_rise_ps", "output_slew_fall_ps"))
            for cell in cells]
    results = spice.run_pool(jobs, runs, workers)
    table = {}
    for cell in cells:
        figures = results[f"fo4_{cell}_{corner_name}"]
        row = {name: values[0] for name, values in figures.items()}
        for name, value in row.items():
            if not value > 0:
                raise BenchError(f"cell {cell}, corner {corner_name}: {name} = {value} is not positive")
        row["delay_ps"] = (row["tplh_ps"] + row["tphl_ps"]) / 2
        row["energy_fj"] = row["cycle_energy_fj"] / 2
        table[cell] = row
    return table


def format_table(table: dict[str, dict[str, float]], corner_name: str) -> str:
    lines = [f"fan-out-of-four inverter bench at {corner_name} (atrail.fo4), "
             "energy from the cell's own supply per transition",
             f"{'cell':<26} {'tplh ps':>9} {'tphl ps':>9} {'mean ps':>9} {'energy fJ':>10}"]
    for cell, row in table.items():
        lines.append(f"{cell:<26} {row['tplh_ps']:9.2f} {row['tphl_ps']:9.2f} "
                     f"{row['delay_ps']:9.2f} {row['energy_fj']:10.3f}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.fo4")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/compare"))
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        table = measure(args.cells, args.corner, args.extracted, args.out / "runs", args.jobs)
    except (BenchError, characterise.CharacteriseError, spice.SpiceError, ValueError,
            FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = format_table(table, args.corner)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"fo4_{args.corner}.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
