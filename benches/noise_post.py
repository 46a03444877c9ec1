"""Largest noise contributions, referred to the input."""

import os
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell)$")
SHOWN = 8


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "contributions.txt"
    values = {name: float(value) for name, value in VALUE.findall(path.read_text())}
    if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
        raise ValueError(f"{path} holds no noise spectrum")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]

    # one total for each device, referred to the input
    devices = {name[len("onoise_"):]: value / gain for name, value in values.items()
               if name.startswith("onoise_") and name != "onoise_spectrum" and not PARTS.search(name)}
    if not devices:
        raise ValueError(f"{path} lists no device contributions")
    total = sum(value ** 2 for value in devices.values()) ** 0.5
    print(f"largest contributions at the input, of {total * 1e9:.2f} nV/rtHz in all:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:SHOWN]:
        flicker = values.get(f"onoise_{name}_flicker", 0.0) / gain
        print(f"  {name}: {value * 1e9:.2f} nV/rtHz, flicker {flicker * 1e9:.2f}")


try:
    main()
except (OSError, KeyError, ValueError) as error:
    print(f"noise contributions failed: {error}", file=sys.stderr)
    sys.exit(1)
