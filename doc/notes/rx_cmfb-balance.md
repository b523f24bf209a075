# rx_cmfb balance current

## Design

At balance each rx_fc cmfb sink must carry 0.5 mA.
That current is set by ratios alone.
The ratios are the n_unit tails (50 uA per pair), the mirror, one p_unit floor (10 uA) and the 21-unit diode against the 50-unit sinks.

## Ratio correction

With the nominal mirror ratio of 4.0 the sinks carried only 0.45 mA at tt and 0.42 mA at ss_cold.
The tails run at 0.12 V to 0.2 V of drain voltage and lose 5 to 9 percent against the reference n_unit, which sits at its own gate voltage.
The sinks run at 0.3 V against a diode at about 0.65 V and lose about 3 percent more.
The mirror ratio was raised to 4.8 (72/15) to make up for both.

## Residual spread

| corner | sink current at 0.7 V (mA) | output common mode for 0.5 mA (V) | sink current at 0.4 V (mA) |
|---|---|---|---|
| tt | 0.525 | 0.711 | 0.976 |
| ss_cold | 0.482 | 0.692 | 0.819 |
| ss_hot | 0.529 | 0.715 | 0.966 |
| ff_cold | 0.535 | 0.714 | 1.009 |

The ratio is not lowered further because ss_cold needs it to reach 0.8 mA at a midpoint of 0.4 V.
The common-mode offset from this spread is within 15 mV of 0.7 V before mismatch.

## Later change

The rx_fc cmfb sinks are now 61 units each with 300 ohm of source degeneration, and the cmfb diode has
the matching 871 ohm, so the mirror ratio and the balance above still hold.
