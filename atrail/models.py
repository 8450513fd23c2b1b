# ---------------------------------------------------------------------------
# models.py -- trimmed model include of the kit
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
from pathlib import Path

LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# The nfet_01v8 and pfet_01v8 subcircuits read the FET parameters, and
# models_global.spice reads the resistor ones (sw_rdn, sw_rdp, sw_pw_rs).  The
# mc section's critical.spice and montecarlo.spice feed neither FET, but
# without them ngspice's random draws shift: keep them so that a seed gives the
# same samples as the full library.
KEPT = (
    re.compile(r"continuous/parameters_fet_\w+\.spice"),
    re.compile(r"continuous/parameters_res_\w+\.spice"),
    re.compile(r"continuous/models_global\.spice"),
    re.compile(r"continuous/models_fet\.spice"),
    re.compile(r"parameters/critical\.spice"),
    re.compile(r"parameters/montecarlo\.spice"),
)
REQUIRED = ("parameters_fet_", "models_global.spice", "models_fet.spice")

SECTION_START = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s", re.IGNORECASE)


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError(f"PDK_ROOT is not set, so $PDK_ROOT/{LIBRARY} cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise FileNotFoundError(f"no kit model library at {path}")
    return path.resolve()


def read_sections(path: Path) -> dict[str, list[str]]:
    """Body lines of every .lib section of the library."""
    sections: dict[str, list[str]] = {}
    name = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        start = SECTION_START.match(text)
        if start:
            if name is not None:
                raise ValueError(f"{path}:{number}: section {name} has no .endl before .lib {start[1]}")
            name = start[1]
            sections[name] = []
        elif SECTION_END.match(text):
            if name is None:
                raise ValueError(f"{path}:{number}: .endl outside any section")
            name = None
        elif name is not None:
            sections[name].append(text)
    if name is not None:
        raise ValueError(f"{path}: section {name} has no .endl")
    return sections


def section_lines(section: str) -> tuple[list[str], list[Path]]:
    """The .param lines and the kept include paths of one section."""
    library = kit_library()
    sections = read_sections(library)
    if section not in sections:
        raise ValueError(f"no section {section!r} in {library}; known: {', '.join(sections)}")

    params: list[str] = []
    includes: list[Path] = []
    continues = False
    for text in sections[section]:
        if not text or text.startswith("*"):
            continue
        if PARAM.match(text) or (continues and text.startswith("+")):
            params.append(text)
            continues = True
            continue

        continues = False
        include = INCLUDE.match(text)
        if not include:
            raise ValueError(f"unparsed line in section {section} of {library}: {text!r}")
        if any(pattern.fullmatch(include[1]) for pattern in KEPT):
            includes.append(library.parent / include[1])

    names = [path.name for path in includes]
    for required in REQUIRED:
        if not any(name.startswith(required) for name in names):
            raise ValueError(f"section {section} of {library} includes no {required}")
    for path in includes:
        if not path.is_file():
            raise FileNotFoundError(f"section {section} of {library} includes missing {path}")
    return params, includes


def trimmed_include(section: str) -> str:
    params, includes = section_lines(section)
    lines = params + [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n"


def full_include(section: str) -> str:
    library = kit_library()
    if section not in read_sections(library):
        raise ValueError(f"no section {section!r} in {library}")
    return f'.lib "{library}" {section}\n'
