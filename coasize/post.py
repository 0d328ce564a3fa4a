import importlib
import os
import sys
from pathlib import Path

# benches whose figures need the wrdata files read, each served by the module of its name
KINDS = ("butterfly", "write", "write_butterfly", "ncurve", "pattern")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m coasize.post {{{','.join(KINDS)}}}", file=sys.stderr)
        return 2
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    module = importlib.import_module(f"coasize.measure.{argv[0]}")
    try:
        figures = module.post(run_dir)
    except (OSError, ValueError) as error:
        print(f"coasize.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
