import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import run_cost  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("deck_cost: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        cost = run_cost(log.read_text(errors="replace"))
    except (OSError, ValueError) as problem:
        print(f"deck_cost: {problem}", file=sys.stderr)
        return 1
    for name, value in cost.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
