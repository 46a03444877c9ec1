# Trim DAC's constant sink slowed itrim

## Failure

At fast_hot the admittance at itrim read 1.25 pF and 238 uS at 1.17 MHz, falling to 0.83 pF at 10 MHz and 0.55 pF at 100 MHz, against a flat 0.58 pF and 203 uS with the trim DAC replaced by an ideal current (.ac on the schematic at code 19, the ring held by a voltage source). The itrim node is the first stage's output, so its time constant is a share of the phase delay: the extracted core read 3.70 degrees at fast_hot (limit 4), and the gain that Kvco needed could not be afforded.

## Cause

The DAC sourced 0 to 63 LSBs into itrim and a constant 32-LSB NMOS sink with its cascode pulled 32 back. itrim sits at 0.18 V at fast_hot, which left 60 mV across the sink's cascode (triode, 166 uS) and 0.12 V across the 32/8 um sink, so itrim's movement reached the sink's drain and, through its gate-drain capacitance, the sink's gate. That gate was filtered by about 4 pF behind an 8-unit diode, a pole near 1 MHz, so the sink answered itrim late: a capacitance of a few tenths of a pF at the signal's frequency, and 35 uS more load, which also cut the first stage's gain by 15%.

## Fix

The DAC only sources. The trim centre, about 32 LSBs, is in the first stage's mirror: its output side has nine fingers to the diode side's eight, so it sinks an eighth more than the pair delivers (with the LSB later cut to 0.2 uA), and code 32 leaves itrim near the diode's level. The tail and the LSB both come from the constant-gm bias, so the centre follows the LSB over the corners (single trim searches on the extracted core landed on codes 22 to 36 at fast_hot, typical, slow_hot and slow_cold). The sink, its cascode and their bias and filter are gone. On the schematic the phase delay at fast_hot fell from 3.48 to 2.49 degrees with nothing else changed (the centre then a PMOS source into the mirror's diode); with that source and the ring at a sixth of the second stage's current the extracted core read 2.73 degrees at fast_hot (signoff sim of core_response), but the source's current passed through the diode, raised the second stage's current with it and took the readout to 0.8204 mW at typical (signoff sim of power), so the centre moved into the mirror's ratio. The same change ends the sink cascode's triode at slow_cold found in the review of the changed core (R3). The fingers are equal because the wider ones carry more current a micron: seven 6.4 um fingers against six centred the searches as above at an LSB of 0.29 uA, where 44.4 um in four fingers against 37.6 um in four (17% wider, with 11.1 against 9.4 um fingers) sank about 39 LSBs at typical.
