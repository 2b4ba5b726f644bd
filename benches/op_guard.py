#!/usr/bin/env python3
"""Operating-point guard for the channel benches."""
import os
import re
import sys
from pathlib import Path

FALLBACK = re.compile(r"transient op", re.I)


def fell_back(log_text: str) -> list[str]:
    """The log lines that show a failed operating point."""
    return [ln.strip() for ln in log_text.splitlines() if FALLBACK.search(ln)]


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"op_guard: {log} is missing", file=sys.stderr)
        return 1
    bad = fell_back(log.read_text(errors="replace"))
    if bad:
        print(f"op_guard: the operating point failed ({bad[0]}); figures void", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
