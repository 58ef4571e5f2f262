"""Fails a deck's run whose operating point came from ngspice's transient
fallback, or that finished no analysis, whose log cannot tell."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.ngspice import analyses_finished, transient_fallback  # noqa: E402


def main() -> int:
    try:
        log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    except (KeyError, OSError) as exc:
        print(f"op_check: {exc}", file=sys.stderr)
        return 1
    if analyses_finished(log) == 0:
        print("op_check: the run's log shows no finished analysis", file=sys.stderr)
        return 1
    if transient_fallback(log):
        print("op_check: operating point came from ngspice's transient fallback, not Newton", file=sys.stderr)
        return 1
    print("newton_op = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
