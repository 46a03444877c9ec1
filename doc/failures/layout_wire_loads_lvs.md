# LVS refuses the core's estimated wire loads

## Failure

The lvs check of yamber_phase_core fails before it compares anything: the schematic holds ideal elements that can't be drawn (xgm/xc1 to xgm/xc4, xcco/xc1 to xcco/xc3, xls/xcr and xls/xc1 to xls/xc3).

## Cause

The schematics of gm_stage, cco and level_shifter carry their estimated wire loads as `cparasitic` instances, which are ideal capacitors. A drawn block gets its real wiring from extraction instead, and the layout script draws none of them.

## Fix

The eleven `cparasitic` lines must leave gm_stage.spice, cco.spice and level_shifter.spice when the core's layout key goes into yamber_phase.toml, since from then on every core row simulates the extracted netlist. With them removed (a copy of the three files without those lines), the lvs check matches the layout. Until the schematics change, this configuration fails lvs, and its planted layout fault can't be judged.
