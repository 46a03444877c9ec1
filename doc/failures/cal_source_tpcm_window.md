# Calibration source: tpcm window of the first stage

The architecture's Budgets table put tpcm at about 0.30 V (-40 C) to 0.42 V (125 C). With the gm stage's first-stage sizes and the model's own saturation voltage (vdss), the tail needs its 0.1 V margin at tpcm below 0.27 V at typical and below 0.125 V at slow_cold, and the pair needs tpcm above 0.10 V and 0.093 V. At 0.30 V the tail would have fallen under its margin at typical.

The tpcm device was designed to the window instead: a flipped voltage follower whose follower sits u_T ln(K) below its diode's gate, 0.10 V at -40 C to 0.20 V at 125 C. At slow_hot no tpcm meets both margins: pair and tail need about 0.07 V more than the 1.08 V supply leaves above the mirror, so the follower favours the pair (0.089 V) and the tail runs at -0.066 V. This stays open; a wider tail device in the gm stage (lower vdss) would open the window.

With the gm stage's final input pair (64/0.25 in 16 fingers, weak inversion) the pair needs less room and its tail more, so the follower's diode was made narrower (0.3/4 um). tpcm is now 0.22 V at typical and 0.17 to 0.31 V over the corners, with the pair at 0.19 to 0.22 V and the tail at 0.05 to 0.33 V above saturation (headroom bench, signoff sim at each corner). The tail at slow_hot (0.05 V) stays open.
