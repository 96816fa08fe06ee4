import math
import os
import sys
from pathlib import Path

from .benches import BENCHES, LOG
from .errors import MeasurementError


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hodrel_meas {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 1
    bench = argv[0]

    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise MeasurementError(f"SIGNOFF_DIR={folder} is not a folder")
        figures = BENCHES[bench](Path(folder), environ)
        log = figures.pop(LOG, [])
        unmeasured = {name: value for name, value in figures.items() if isinstance(value, MeasurementError)}
        for name, value in figures.items():
            if name not in unmeasured and not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
        if len(unmeasured) == len(figures):
            raise MeasurementError("no figure could be measured: " + "; ".join(map(str, unmeasured.values())))
    except MeasurementError as error:
        print(f"hodrel_meas {bench}: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failed bench prints none; a figure that a bench
    # reports as unmeasured is left out, so that its row fails for want of a value
    for name, error in unmeasured.items():
        print(f"hodrel_meas {bench}: {name} not measured: {error}", file=sys.stderr)
    for name, value in figures.items():
        if name not in unmeasured:
            print(f"{name} = {float(value):.9g}")
    for line in log:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
