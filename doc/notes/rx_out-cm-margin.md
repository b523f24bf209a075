# Common-mode margin lost with the saturated control source

Once the control source units of rx_out left triode (see the note on control branch balance), the
common-mode margin of range A at ss_cold_rc_low fell below the specification's 50 degrees on the
extracted core. `signoff sim signoff/sahel_echo.toml loop --corner ss_cold_rc_low`, with rx_fc and rx_out
extracted, gives pm_cm_a 48.0 degrees (crossover 2.51 MHz), pm_dm_a 53.2, pm_dm_b 55.1 and pm_cm_b 59.8
degrees. The design before the change gave 51.2 degrees for pm_cm_a with both blocks extracted, as
recorded in the note on the common-mode loop on the extracted core.

The cases below were run on scratch copies of rx_out with `signoff sim` of the loop bench at
ss_cold_rc_low, from the schematic. The design before the change gives 59.0 degrees there.

| Case | pm_cm_a_deg | fc_cm_a_mhz | pm_dm_a_deg |
|---|---|---|---|
| as drawn (replica bias, l = 0.16 um loop) | 56.2 | 3.21 | 55.4 |
| cascodes back on vbpc, source units in triode | 58.5 | 3.18 | 55.5 |
| source units at 20 unit widths | 56.1 | 3.21 | 55.4 |
| source units at 19 unit widths | 56.0 | 3.21 | 55.4 |
| 20 um or 32 um MIM from vbpcl to vdd | 56.2 | not read | 55.4 |
| prep_top at l = 2 um (less drop on the units) | 56.2 | 3.21 | 55.4 |
| prep_top at l = 1 um | 56.4 | 3.22 | 55.4 |
| cascode and its replica at l = 0.25 um | 56.2 | 3.21 | 55.4 |
| cascode and its replica at l = 0.15 um | 56.4 | 3.20 | 55.4 |

The loss follows the triode state of the source units alone. Neither the balance of source and sink,
the drop on the units while they stay saturated, a capacitor on the new cascode gate nor the cascode's
own output resistance moves the margin by more than 0.3 degrees. The cause was not found. A candidate is
the coupling of op and on into vbp through the gate-drain capacitance of units in triode, because vbp
also biases rx_fc. The row pm_cm_a is missed at ss_cold_rc_low on the extracted core until this is
resolved.
