Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They
worked concrete cases by reading and paper calculation and reported the faults below, each with its
failing case. A second review of the loop bench and the output stage added two cases (13 and 14). The
table gives the fix now in the design and the test or run that covers it. Every figure named here is from
the schematic, in the run ``signoff run signoff/sahel_echo.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Differential margin below 50 degrees: each output drives Cr in series with the element, the output
       pole sits near 25 to 40 MHz, and a paper loop gives 43.7 and 48.1 degrees at tt.
     - serious
     - Miller capacitors with nulling resistors. The channel needed more than the plan: 2.3 pF with 2 kohm,
       GBP near 105 MHz, Cr_A 110 pF and Cr_B 70 pF (doc/notes/channel-loop-margin.md).
     - loop bench, pm_dm_a and pm_dm_b at all four corners: 54.3 and 55.9 degrees worst.
   * - 2
     - A series probe at the outputs reads 53 degrees where the gate break reads 44, so finding 1 would
       pass unseen.
     - serious
     - The loop bench opens the differential loop at the pair gates and the common-mode loop at cmfb, on
       rx_channel_open, the one wiring of the channel, which rx_channel closes by joining the probe nets.
     - tests/test_measure.py, loop method on a linear two-stage macromodel with the element against an
       ideal break, within 1 degree (0.14 degree seen); the loop bench instantiates
       rx_channel_open itself, so there is no second wiring to compare.
   * - 3
     - The power deck held two channels, so 13 mW read 26 mW.
     - moderate
     - One channel, one supply per block, bias current counted.
     - power bench prints each block's current and blocks_mw, equal to power_mw (16.18 mW at tt).
   * - 4
     - The resistor head counted at both ends gives Rf_B 277 ohm and fails echo_tt.
     - moderate
     - One head term per instance.
     - ac bench: zt_a_lf_ohm 199.7 and zt_b_lf_ohm 399.6 at tt, within 1 %.
   * - 5
     - The planned CMFB fault swapped outp and outn, which a resistive sense averages.
     - moderate
     - The fault swaps the error amplifier's inputs.
     - not built yet: the planted faults stand in signoff/pending (fault_cmfb_input_swap).
   * - 6
     - Range B bandwidth at ss_hot relied on loop peaking with Cr_B 80 pF.
     - serious
     - GBP of 89 to 97 MHz at ss_hot and Cr_B 70 pF.
     - ac bench at ss_hot and ss_cold: bw_b 6.16 and 6.48 MHz.
   * - 7
     - Removing one of five Rf_B segments moves echo only 1.2 dB, so that fault could slip.
     - moderate
     - Fault changed to swapped switch drives, Rf_B of four 100 ohm segments.
     - Rf_B is four segments; the fault is not built yet (signoff/pending, fault_range_drive_swap).
   * - 8
     - CI time dominated by the 30-sample run simulating a second channel.
     - moderate
     - One channel wherever one range suffices; the mismatch run is a 3 us transient of one channel.
     - whole CI run timed and recorded in the README.
   * - 9
     - The PMOS pair cannot bias at ss_cold: Vsg 0.90 V at L = 0.15 um against 0.86 V for Vsg and tail.
     - serious
     - Pair at L = 0.15 um, 4.8 mm per side in weak inversion, n-well on the common source.
     - Run outside CI on the closed channel at ss_cold with vcm moved so that the inputs sit at 0.70, 0.77
       and 0.81 V: tail Vsd 0.229, 0.165 and 0.124 V. thd_a at ss_cold -46.7 dBc.
   * - 10
     - The range switch pfet is off at 0.7 V and the nfet's resistance modulates with the common mode.
     - moderate
     - nfet 14400 um with its well on vss: 1.32 ohm at ss_cold and 0.76 V, 2.64 ohm on the 7200 um
       switch before it (doc/notes/rx_range-switch-body.md).
     - range_ron bench, row range_ron (at most 10 ohm at ss_cold, 0.76 V), and its sweep from 0.65 to
       0.85 V; thd_a at ss_cold and ss_cold_rc_low.
   * - 11
     - The common-mode loop can latch through the input pair with a high common mode.
     - serious
     - CMFB error amplifier with an NMOS input that works up to vdd, and folding sinks whose fixed part is
       a third of the load, so the cmfb part alone decides (doc/notes/channel-cm-latch.md).
     - startup bench at every corner from a supply ramp and from outputs and inputs preset at vdd: 4.8 us
       worst. The overload at 3 times full scale, 200 kHz, range B is not built yet.
   * - 12
     - Two Vgs per rail in the classic floating-transistor bias need about 1.86 V at ss_cold.
     - serious
     - See case 14. The stacks keep two Vgs and a current source per rail, with wide devices in weak
       inversion and source-tied wells.
     - startup bench prints the floating pair's Vds at every corner: 0.22 V at ss_cold, 0.75 V at
       ff_cold. thd_a and startup at ss_cold.
   * - 13
     - The common-mode margin read with a voltage probe alone misses the loading at cmfb, where the rx_fc
       cmfb gates (1220 um2 of gate) load the rx_cmfb diode.
     - moderate
     - Middlebrook double injection at cmfb, T = (Tv Ti - 1)/(Tv + Ti + 2); the series probe stays at the
       pair gates for the differential loop.
     - loop bench; the macromodel test checks the double injection against an ideal break (exact to
       0.001 degree).
   * - 14
     - The floating class-AB control cannot stack one Vgs per rail, as finding 12 proposed: each floating
       gate bias needs two Vgs and a current source per rail, and the plan's fix would lose quiescent
       control. rx_out must be shown at ss_cold.
     - serious
     - Two Vgs and a current source per rail, with the output and replica pfets wide and low in density
       (doc/notes/rx_out-pfet-headroom.md).
     - startup bench at ss_cold: idle current 6.1 mA for the channel and floating Vds 0.22 V; thd_a -46.7
       dBc and startup 4.8 us at ss_cold.
