# ---------------------------------------------------------------------------
# drive.py -- clock buffers into sixteen inverter loads
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from atrail import characterise, models, spice
from atrail.corners import corner as find_corner

PERIOD_NS = 4.0
EDGE_PS   = 40
STOP_NS   = 3 * PERIOD_NS
FANOUT    = 16
LOAD      = "atr_inv_1"
SHAPER    = "atr_clkbuf_4"
PORTS     = ("A", "X", "VPWR", "VGND", "VPB", "VNB")
LOAD_PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")

# rise and fall delays of a balanced buffer differ by less than this share
BALANCE = 0.10

FIGURES = ("tplh_ps", "tphl_ps", "cycle_energy_fj", "input_slew_rise_ps", "input_slew_fall_ps",
           "output_slew_rise_ps", "output_slew_fall_ps")


class BenchError(RuntimeError):
    pass


def port_order(netlist: Path, cell: str, corner: str, wanted=PORTS) -> list[str]:
    ports = characterise.subckt_ports(cell, corner, netlist)
    missing = [port for port in wanted if port not in ports]
    if missing:
        raise BenchError(f"cell {cell}, corner {corner}: {netlist} has no port {', '.join(missing)}")
    return ports


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def loads(node: str, name: str, count: int, ports: list[str], supply: dict) -> list[str]:
    """Inverters on a node, each driving four more, so each input sees its Miller charge."""
    lines = []
    for index in range(count):
        out = f"{name}_y{index}"
        lines.append(instance(f"{name}{index}", LOAD, ports, {**supply, "A": node, "Y": out}))
        lines += [instance(f"{name}{index}_far{far}", LOAD, ports,
                           {**supply, "A": out, "Y": f"{name}_f{index}_{far}"}) for far in range(4)]
    return lines


def deck(cell: str, extracted: Path, corner_name: str) -> str:
    """The buffer under test, driven by atr_clkbuf_4 and loaded by sixteen inverters."""
    corner = find_corner(corner_name)
    netlists = {name: extracted / f"{name}.spice" for name in dict.fromkeys((cell, SHAPER, LOAD))}
    ports = {name: port_order(path, name, corner.name, LOAD_PORTS if name == LOAD else PORTS)
             for name, path in netlists.items()}
    bench = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}
    dut = {"VPWR": "vdut", "VGND": "0", "VPB": "vdut", "VNB": "0"}

    lines = [
        f"* clock driver bench: {cell} into {FANOUT} {LOAD} at {corner.name}",
        models.trimmed_include(corner.process).rstrip(),
        *(f'.include "{path.resolve()}"' for path in netlists.values()),
        f".temp {corner.temp}",
        ".option seed=1",
        f"Vdd vdd 0 {corner.vdd}",
        f"Vdut vdut 0 {corner.vdd}",
        f"Vin in 0 PULSE(0 {corner.vdd} 0.2n {EDGE_PS}p {EDGE_PS}p "
        f"{PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
    ]

    # The same shaping buffer drives every cell under test, loaded as the
    # cell's own output is less one inverter, which the cell's input stands for.
    lines.append(instance("shape", SHAPER, ports[SHAPER], {**bench, "A": "in", "X": "a"}))
    lines += loads("a", "side", FANOUT - 1, ports[LOAD], bench)
    lines.append(instance("dut", cell, ports[cell], {**dut, "A": "a", "X": "x"}))
    lines += loads("x", "load", FANOUT, ports[LOAD], bench)

    half, low, high = corner.vdd / 2, 0.2 * corner.vdd, 0.8 * corner.vdd
    start, stop = PERIOD_NS, 2 * PERIOD_NS
    lines += [
        ".control",
        f"tran 1p {STOP_NS}n",
        f"meas tran tplh trig v(a) val={half} rise=2 targ v(x) val={half} rise=2",
        f"meas tran tphl trig v(a) val={half} fall=2 targ v(x) val={half} fall=2",
        f"meas tran charge integ i(Vdut) from={start}n to={stop}n",
        f"meas tran in_rise trig v(a) val={low} rise=2 targ v(a) val={high} rise=2",
        f"meas tran in_fall trig v(a) val={high} fall=2 targ v(a) val={low} fall=2",
        f"meas tran out_rise trig v(x) val={low} rise=2 targ v(x) val={high} rise=2",
        f"meas tran out_fall trig v(x) val={high} fall=2 targ v(x) val={low} fall=2",
        "let tplh_ps = tplh * 1e12",
        "let tphl_ps = tphl * 1e12",
        f"let energy = -charge * {corner.vdd} * 1e15",
        "let in_rise_ps = in_rise * 1e12",
        "let in_fall_ps = in_fall * 1e12",
        "let out_rise_ps = out_rise * 1e12",
        "let out_fall_ps = out_fall * 1e12",
        'echo "@ tplh_ps $&tplh_ps"',
        'echo "@ tphl_ps $&tphl_ps"',
        'echo "@ cycle_energy_fj $&energy"',
        'echo "@ input_slew_rise_ps $&in_rise_ps"',
        'echo "@ input_slew_fall_ps $&in_fall_ps"',
        'echo "@ output_slew_rise_ps $&out_rise_ps"',
        'echo "@ output_slew_fall_ps $&out_fall_ps"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures

def skew(tplh: float, tphl: float) -> float:
    """Rise less fall delay over the greater of the two."""
    if not (tplh > 0 and tphl > 0):
        raise BenchError(f"delays {tplh} and {tphl} ps are not both positive")
    return (tplh - tphl) / max(tplh, tphl)


def balanced(row: dict[str, float], limit: float = BALANCE) -> bool:
    return abs(skew(row["tplh_ps"], row["tphl_ps"])) < limit


def figures(cell: str, corner_name: str, found: dict[str, list[float]]) -> dict[str, float]:
    row = {}
    for name in FIGURES:
        values = found.get(name, [])
        if len(values) != 1 or not values[0] > 0:
            raise BenchError(f"cell {cell}, corner {corner_name}: {name} is {values}, "
                             "not one positive figure")
        row[name] = values[0]
    row["delay_ps"] = (row["tplh_ps"] + row["tphl_ps"]) / 2
    row["skew"] = skew(row["tplh_ps"], row["tphl_ps"])
    row["energy_fj"] = row["cycle_energy_fj"] / 2
    return row


def measure(cells: list[str], corner_name: str, extracted: Path, runs: Path,
            workers: int | None = None) -> dict[str, dict[str, float]]:
    jobs = [spice.Job(f"drive_{cell}_{corner_name}", deck(cell, extracted, corner_name),
                      cell, corner_name, FIGURES) for cell in cells]
    results = spice.run_pool(jobs, runs, workers)
    return {cell: figures(cell, corner_name, results[f"drive_{cell}_{corner_name}"]) for cell in cells}


def format_table(table: dict[str, dict[str, float]], corner_name: str) -> str:
    lines = [f"clock driver bench at {corner_name} (atrail.drive): {FANOUT} {LOAD} loads, "
             "energy from the cell's own supply per transition",
             f"{'cell':<26} {'tplh ps':>8} {'tphl ps':>8} {'mean ps':>8} {'skew %':>7} "
             f"{'rise ps':>8} {'fall ps':>8} {'energy fJ':>10}"]
    for cell, row in table.items():
        lines.append(f"{cell:<26} {row['tplh_ps']:8.1f} {row['tphl_ps']:8.1f} {row['delay_ps']:8.1f} "
                     f"{100 * row['skew']:7.1f} {row['output_slew_rise_ps']:8.1f} "
                     f"{row['output_slew_fall_ps']:8.1f} {row['energy_fj']:10.2f}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.drive")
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
    (args.out / f"drive_{args.corner}.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
