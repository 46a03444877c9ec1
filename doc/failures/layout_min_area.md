# Metal areas under the minimum at the resistor and capacitor

## Failure

The kit's DRC deck reported 40 Metal2 islands under 0.144 um2 along the ends of the bias resistor, and one Metal3 and one Metal4 island each at the two via stacks of the bias capacitor.

## Cause

The resistor generator puts a Via1 and a small Metal2 pad on every end contact unless `vias 0` is given, and only two of those ends are wired. The capacitor's stacks used the router's 0.3 um pads, whose 0.09 um2 is below the Metal3 and Metal4 minimum.

## Fix

The resistor is drawn with `vias 0`, and the router puts its own vias on the two wired ends. The capacitor's via stacks have 0.44 um pads.
