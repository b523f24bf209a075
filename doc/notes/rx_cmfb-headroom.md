# rx_cmfb input pair headroom

## Design

The error amplifier of rx_cmfb compares the sense midpoint with vcm (0.7 V) in NMOS pairs whose tails are n_units on vbn.
The vcm-side drains feed a PMOS mirror into an n_unit-density diode at cmfb, so cmfb sits at the vbn level when the output common mode equals vcm and falls when it rises.
Because the gates sit at only 0.7 V, the pair must run in deep weak inversion at minimum length.
With 1 mm per side at 50 uA per pair, the tail drains sit at 0.117 V at ss_cold against a tail vdsat of 0.087 V.

## Gain setting without degeneration

A plain weak-inversion pair gives about 6.6 mS per side from output common mode to sink current, which is more than twice the 1.5 to 3 mS wanted.
Source degeneration was tried first with split tails and 2.4 kohm between the sources.
At ss_cold the side whose gate is low must then sink the degeneration current through a tail that is already near triode.
The sinks reached only 1.58 times their balance current at a midpoint of 0.4 V (0.68 mA), below the required 0.8 mA.

The block now uses two pairs with 1 to 9 widths (90 and 810 um), wired with opposite offsets of about nUt*ln(9).
Their sum has a flatter transfer (about 2.3 mS at tt) and needs no extra headroom, and the full steering at low or high midpoint is kept.
The gain rises by about 20 percent at 50 mV either side of balance, which is normal for this arrangement.

## PMOS input

A PMOS pair was rejected for the same reason.
At ss_cold a 400/0.15 device at 250 uA needs 0.82 V of source-gate voltage above 0.7 V, which leaves about 0.1 V for a p_unit tail at 1.62 V.
