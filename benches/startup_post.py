"""Start-up settling from the deck's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import edges, settle  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

ENABLE = 0.4e-6
FINAL_WINDOW = 0.8e-6
AFTER = 1e-6
FREQUENCY_TOLERANCE = 0.02
BIAS_TOLERANCE = 2e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = edges.read_wrdata(folder / "startup.txt")
    clock_time, clock = edges.trace(data, 0)
    bias_time, bias = edges.trace(data, 1)
    settled, ring, biased, final = settle.startup(clock_time, clock, bias_time, bias, vdd, ENABLE,
                                                  FINAL_WINDOW, FREQUENCY_TOLERANCE, BIAS_TOLERANCE)
    print(f"ring settles at {ring * 1e6:.3f} us to {final / 1e6:.2f} MHz", flush=True)
    print(f"bias settles at {biased * 1e6:.3f} us", flush=True)

    # the record must run well past settling
    if clock_time[-1] - (ENABLE + settled) < AFTER:
        raise MeasureError(f"the record ends less than {AFTER * 1e6:g} us after settling")
    print(f"settle_us = {settled * 1e6:.4f}")


try:
    main()
except (MeasureError, OSError, KeyError, ValueError) as error:
    print(f"startup measurement failed: {error}", file=sys.stderr)
    sys.exit(1)
