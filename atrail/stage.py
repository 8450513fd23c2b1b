# ---------------------------------------------------------------------------
# stage.py -- run one make stage and print its wall time
# ---------------------------------------------------------------------------
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: python3 -m atrail.stage NAME COMMAND...", file=sys.stderr)
        return 2
    name, command = argv[1], argv[2:]
    start = time.monotonic()
    Path("build").mkdir(exist_ok=True)
    code = subprocess.call(command)
    seconds = time.monotonic() - start
    verdict = "ok" if code == 0 else f"failed (exit {code})"
    print(f"stage {name:<14} {seconds:8.1f} s  {verdict}", flush=True)
    with open("build/stages.txt", "a") as record:
        record.write(f"{name:<14} {seconds:8.1f} s  {verdict}\n")
    return code


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
