# Core layout shorted through cells of an earlier run

## Failure

The second run of the layout script gave a core whose extraction tied vdd to vss, inp, inn, itrim and both bias pins through the substrate, with thick-oxide devices and varactors that nobody had drawn.

## Cause

Magic's `load` reads a cell from disk when a file of that name exists. The top cell and every device cell saved by the first run were read back, so each device was placed twice, once at its old position over the new rows.

## Fix

The script deletes its folder of Magic cells (build/layout/mag) before it draws anything, so every run starts from empty cells.
