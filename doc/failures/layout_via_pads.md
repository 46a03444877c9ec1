# Metal1 spacing and area at the transistor pins

## Failure

The first clean extraction failed the kit's DRC deck with 114 M1.b errors (Metal1 space under 0.18 um), then with 4 more at the long start-up device (0.15/10 um), and then with 4 M1.d errors (Metal1 area under 0.09 um2).

## Cause

The via pads on the source and drain contacts reached 0.05 um past the contact's end, toward the gate's contact bar, where the generator leaves only about 0.21 um. On a 0.15 um wide device the contact is a 0.16 um dogbone, so a 0.3 um pad stood out on both sides of it and came within 0.12 um of the wide gate contact. A narrower pad then had too little area on those short contacts.

## Fix

Source and drain pads are 0.26 um wide, as the contact's own Metal1, and 0.36 um long, and never reach past the contact's end on the gate side: a drain pad ends at the contact's top, and a source pad starts at its bottom or, on a short contact, also ends at its top.
