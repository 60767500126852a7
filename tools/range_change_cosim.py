#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import range_change  # noqa: E402

# d_cosim only warns when it cannot load the shim or the image, and the run then goes on with
# range_sel, clear and ready held at 0
COSIM_FAULT = re.compile(r"d_cosim failed|cannot open shared library|mismatched XSPICE/co-simulator|"
                         r"unable to open input file|unable to find definition of model|time reversal", re.IGNORECASE)


def cosim_fault(text):
    fault = COSIM_FAULT.search(text)
    return fault.group(0) if fault else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="range change by rieva_ctrl from its RTL through d_cosim")
    parser.add_argument("--folder", help="run folder holding run.log and samples.txt (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("range_change_cosim: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    log = Path(folder) / "run.log"
    try:
        fault = cosim_fault(log.read_text(errors="replace"))
    except OSError as error:
        print(f"range_change_cosim: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    if fault:
        print(f"range_change_cosim: the co-simulation failed ({fault}); see {log}", file=sys.stderr)
        return 1

    return range_change.main(["--data", str(Path(folder) / "samples.txt")])


if __name__ == "__main__":
    sys.exit(main())
