"""Largest noise contributions, referred to the input."""

import re

from measure.errors import MeasureError

VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell)$")
SHOWN = 8


def contributions(path):
    """Print the largest device contributions of a .noise run's 'print all' output."""
    values = {name: float(value) for name, value in VALUE.findall(path.read_text())}
    if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
        raise MeasureError(f"{path} holds no noise spectrum")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]

    # one total for each device, referred to the input
    devices = {name[len("onoise_"):]: value / gain for name, value in values.items()
               if name.startswith("onoise_") and name != "onoise_spectrum" and not PARTS.search(name)}
    if not devices:
        raise MeasureError(f"{path} lists no device contributions")
    total = sum(value ** 2 for value in devices.values()) ** 0.5
    print(f"largest contributions at the input, of {total * 1e9:.2f} nV/rtHz in all:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:SHOWN]:
        flicker = values.get(f"onoise_{name}_flicker", 0.0) / gain
        print(f"  {name}: {value * 1e9:.2f} nV/rtHz, flicker {flicker * 1e9:.2f}")
