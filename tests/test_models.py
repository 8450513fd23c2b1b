# ---------------------------------------------------------------------------
# test_models.py -- trimmed model include against the full library
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
import time
from pathlib import Path

import numpy as np
import pytest

from atrail import corners, models, spice

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "inverter.sp"
FORMS = ("trimmed", "full")
SAMPLES = 30
DEVICES = 1000
SEED = 1


def include(form: str, section: str) -> str:
    return models.trimmed_include(section) if form == "trimmed" else models.full_include(section)


def echo(name: str, vector: str) -> list[str]:
    # ngspice echoes six digits, too few for a 1e-6 comparison: split the value
    # into a six-digit head and the remainder, and echo both.  meas results
    # themselves keep only seven digits.
    return [
        f"let {name}_scale = 10^(floor(log10(abs({vector}) + 1e-300)) - 5)",
        f"let {name}_head = floor({vector} / {name}_scale + 0.5) * {name}_scale",
        f"let {name}_tail = {vector} - {name}_head",
        f'echo "@ {name} $&{name}_head $&{name}_tail"',
    ]


def value(figures: dict, name: str) -> float:
    head, tail = figures[name]
    return head + tail


def inverter_stage(index: int) -> list[str]:
    """One inverter driving four more, from input a."""
    lines = [f"Xdrv{index} a y{index} vdd 0 inverter"]
    lines += [f"Xload{index}_{k} y{index} z{index}_{k} vdd 0 inverter" for k in range(4)]
    return lines


def transient_deck(title: str, models_text: str, seed: int, vdd: float, temp: float,
                   stages: int, extra: tuple[str, ...] = ()) -> list[str]:
    half = vdd / 2
    return [
        title,
        models_text.rstrip(),
        f'.include "{INVERTER}"',
        f".option seed={seed}",
        f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
        f"Vin a 0 PWL(0 0 100p 0 150p {vdd} 1.1n {vdd} 1.15n 0)",
        *extra,
        *[line for index in range(stages) for line in inverter_stage(index)],
        ".control",
        "tran 1p 2n",
        *[
            line
            for index in range(stages)
            for line in (
                f"meas tran tphl{index} trig v(a) val={half} rise=1 targ v(y{index}) val={half} fall=1",
                f"meas tran tplh{index} trig v(a) val={half} fall=1 targ v(y{index}) val={half} rise=1",
            )
        ],
    ]


def statistics(samples) -> tuple[float, float, float, float]:
    """Mean, standard deviation and the standard error of each."""
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    mean = float(samples.mean())
    sigma = float(samples.std(ddof=1))
    return mean, sigma, sigma / math.sqrt(n), sigma / math.sqrt(2 * (n - 1))


# corner agreement

def corner_job(form: str, section: str) -> spice.Job:
    corner = corners.corner(section)
    half = corner.vdd / 2
    middle = (f"Vddm vddm 0 {corner.vdd}", f"Vmid mid 0 {half}", "Xmid mid ymid vddm 0 inverter")
    deck = transient_deck(f"inverter corner {section}, {form} models", include(form, section),
                          SEED, corner.vdd, corner.temp, 1, middle)
    deck += [
        "meas tran charge integ i(Vdd) from=0 to=2n",
        *echo("tphl", "tphl0"),
        *echo("tplh", "tplh0"),
        *echo("charge", "charge"),
        "op",
        *echo("leakage", "i(Vdd)"),
        *echo("crowbar", "i(Vddm)"),
        *echo("vmid", "v(ymid)"),
        ".endc",
        ".end",
    ]
    names = ("tphl", "tplh", "charge", "leakage", "crowbar", "vmid")
    return spice.Job(f"corner_{section}_{form}", "\n".join(deck) + "\n", "inverter", section, names)


def test_corner_agreement(tmp_path):
    sections = ("tt", "ss", "ff")
    jobs = [corner_job(form, section) for section in sections for form in FORMS]
    results = spice.run_pool(jobs, tmp_path, os.cpu_count())

    failures = []
    for section in sections:
        trimmed = results[f"corner_{section}_trimmed"]
        full = results[f"corner_{section}_full"]
        for name in jobs[0].expect:
            a, b = value(trimmed, name), value(full, name)
            difference = abs(a - b) / max(abs(a), abs(b))
            print(f"{section} {name}: trimmed {a:.9e} full {b:.9e} relative {difference:.1e}")
            if not difference <= 1e-6:
                failures.append(f"{section} {name}: trimmed {a:.9e}, full {b:.9e}")
    assert not failures, "; ".join(failures)


# statistical agreement

def delay_job(form: str, section: str, seed: int, stages: int) -> spice.Job:
    typical = corners.corner("tt")
    deck = transient_deck(f"inverter {section} seed {seed}, {form} models", include(form, section),
                          seed, typical.vdd, typical.temp, stages)
    for index in range(stages):
        deck.append(f'echo "@ tphl $&tphl{index}"')
        deck.append(f'echo "@ tplh $&tplh{index}"')
    deck += [".endc", ".end"]
    return spice.Job(f"{section}_{form}_{seed}", "\n".join(deck) + "\n", "inverter", section,
                     ("tphl", "tplh"))


def test_statistical_agreement(tmp_path):
    # Mismatch is drawn per instance, so one tt_mm run of 30 copies gives 30
    # samples.  mc runs once per seed: ngspice 45 redraws the kit's process
    # parameters per instance too, but a die-wide draw would need the runs.
    jobs = [delay_job(form, "tt_mm", SEED, SAMPLES) for form in FORMS]
    jobs += [delay_job(form, "mc", seed, 1) for form in FORMS for seed in range(1, SAMPLES + 1)]
    start = time.monotonic()
    results = spice.run_pool(jobs, tmp_path, os.cpu_count())
    print(f"{len(jobs)} runs on {os.cpu_count()} workers in {time.monotonic() - start:.1f} s")

    samples = {}
    for form in FORMS:
        tt_mm = results[f"tt_mm_{form}_{SEED}"]
        for name in ("tphl", "tplh"):
            samples["tt_mm", form, name] = tt_mm[name]
            samples["mc", form, name] = [
                delay for seed in range(1, SAMPLES + 1)
                for delay in results[f"mc_{form}_{seed}"][name]
            ]

    failures = []
    for section in ("tt_mm", "mc"):
        for name in ("tphl", "tplh"):
            assert len(samples[section, "trimmed", name]) == SAMPLES
            assert len(samples[section, "full", name]) == SAMPLES
            trimmed = statistics(samples[section, "trimmed", name])
            full = statistics(samples[section, "full", name])
            mean_bound = 3 * math.hypot(trimmed[2], full[2])
            sigma_bound = 3 * math.hypot(trimmed[3], full[3])
            print(f"{section} {name}: mean {trimmed[0]:.4e} / {full[0]:.4e} (bound {mean_bound:.2e}),"
                  f" sigma {trimmed[1]:.3e} / {full[1]:.3e} (bound {sigma_bound:.2e})")
            if not (trimmed[1] > 0 and full[1] > 0):
                failures.append(f"{section} {name}: no spread")
            if not abs(trimmed[0] - full[0]) <= mean_bound:
                failures.append(f"{section} {name}: means {trimmed[0]:.4e} and {full[0]:.4e}")
            if not abs(trimmed[1] - full[1]) <= sigma_bound:
                failures.append(f"{section} {name}: sigmas {trimmed[1]:.3e} and {full[1]:.3e}")
    assert not failures, "; ".join(failures)


# mismatch of single devices

def mismatch_job(form: str) -> spice.Job:
    deck = [
        f"nfet_01v8 and pfet_01v8 mismatch, {form} models",
        include(form, "tt_mm").rstrip(),
        f".option seed={SEED}",
        "Vdd vdd 0 1.8",
        "Vg g 0 0.9",
    ]
    for k in range(DEVICES):
        deck += [
            f"Vn{k} dn{k} 0 0.9",
            f"XN{k} dn{k} g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65",
            f"Vp{k} dp{k} 0 0.9",
            f"XP{k} dp{k} g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1",
        ]
    deck += [".control", "op"]
    for start in range(0, DEVICES, 10):
        block = range(start, min(start + 10, DEVICES))
        deck.append('echo "@ idn ' + " ".join(f"$&i(Vn{k})" for k in block) + '"')
        deck.append('echo "@ idp ' + " ".join(f"$&i(Vp{k})" for k in block) + '"')
    deck += [".endc", ".end"]
    return spice.Job(f"mismatch_{form}", "\n".join(deck) + "\n", "devices", "tt_mm", ("idn", "idp"))


def test_device_mismatch(tmp_path):
    results = spice.run_pool([mismatch_job(form) for form in FORMS], tmp_path, 2)

    failures = []
    for name in ("idn", "idp"):
        sigmas = {}
        for form in FORMS:
            currents = np.abs(results[f"mismatch_{form}"][name])
            assert len(currents) == DEVICES
            mean, sigma = float(currents.mean()), float(currents.std(ddof=1))
            sigmas[form] = sigma
            print(f"{name} {form}: mean {mean:.4e} A, sigma {sigma:.4e} A ({sigma / mean:.2%})")

            # The Pelgrom coefficients of models_global.spice give 11 mV (nfet)
            # and 15 mV (pfet) of threshold sigma at these sizes, 27% and 8% of
            # drain current at this bias; under 1% the mismatch is gone.
            if not sigma >= 0.01 * mean:
                failures.append(f"{name} {form}: sigma {sigma:.3e} A below 1% of mean {mean:.3e} A")

        if not abs(sigmas["trimmed"] - sigmas["full"]) <= 0.1 * sigmas["full"]:
            failures.append(f"{name}: sigma trimmed {sigmas['trimmed']:.4e} A,"
                            f" full {sigmas['full']:.4e} A")
    assert not failures, "; ".join(failures)


# include writer

def param_lines(section: str) -> list[str]:
    return [line for line in models.trimmed_include(section).splitlines()
            if line.lower().startswith(".param")]


def test_switches_of_sections():
    assert ".param MC_MM_SWITCH=1" in param_lines("tt_mm")
    assert ".param MC_MM_SWITCH=0" in param_lines("tt")
    assert ".param MC_PR_SWITCH=0" in param_lines("tt")
    assert ".param MC_PR_SWITCH=1" in param_lines("mc")


def test_include_layout():
    lines = models.trimmed_include("tt").splitlines()
    kinds = [line.split()[0].lower() for line in lines]
    assert kinds == sorted(kinds, key=lambda kind: kind != ".param")
    paths = [Path(line.split('"')[1]) for line in lines if line.startswith(".include")]
    assert [path.name for path in paths] == [
        "parameters_fet_tt.spice", "parameters_res_nom.spice",
        "models_global.spice", "models_fet.spice",
    ]
    assert all(path.is_absolute() and path.is_file() for path in paths)
    assert models.full_include("ss") == f'.lib "{models.kit_library()}" ss\n'


@pytest.mark.parametrize("write", [models.trimmed_include, models.full_include])
def test_unknown_section(write):
    with pytest.raises(ValueError, match="nokit"):
        write("nokit")


def test_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=re.escape(str(tmp_path / "sky130A"))):
        models.trimmed_include("tt")

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        models.kit_library()


def fake_library(root: Path, text: str) -> None:
    library = root / models.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(text)
    (library.parent / "continuous").mkdir()
    for name in ("parameters_fet_tt", "models_global", "models_fet"):
        (library.parent / "continuous" / f"{name}.spice").write_text("* empty\n")


SECTION = """.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=2.5
+ corner_factor=0.5
.include continuous/parameters_fet_tt.spice
.include continuous/models_bjt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
"""


def test_params_come_from_library(tmp_path, monkeypatch):
    fake_library(tmp_path, "* fake kit\n" + SECTION + ".endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = models.trimmed_include("tt").splitlines()
    assert lines[:3] == [".param MC_MM_SWITCH=0", ".param mismatch_factor=2.5", "+ corner_factor=0.5"]
    assert not any("models_bjt" in line for line in lines)


@pytest.mark.parametrize("text, message", [
    (SECTION, "no .endl"),
    (SECTION + ".lib ff\n.endl ff\n", "no .endl"),
    (SECTION.replace(".include continuous/models_bjt.spice", "R1 a b 1k") + ".endl tt\n", "unparsed"),
    (SECTION.replace("continuous/models_fet.spice", "continuous/other.spice") + ".endl tt\n",
     "models_fet"),
])
def test_garbled_library(tmp_path, monkeypatch, text, message):
    fake_library(tmp_path, text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match=message):
        models.trimmed_include("tt")
