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
       GBP near 105 MHz, Cr_A 110 pF and Cr_B 70 pF (the design note "Differential phase margin in range A").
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
       switch before it (the design note "rx_range range A switch and its body").
     - range_ron bench, row range_ron (at most 10 ohm at ss_cold, 0.76 V), and its sweep from 0.65 to
       0.85 V; thd_a at ss_cold and ss_cold_rc_low.
   * - 11
     - The common-mode loop can latch through the input pair with a high common mode.
     - serious
     - CMFB error amplifier with an NMOS input that works up to vdd, and folding sinks whose fixed part is
       a third of the load, so the cmfb part alone decides (the design note "Common-mode latch at the first operating point").
     - startup bench at every corner from a supply ramp and from outputs and inputs preset at vdd. On the
       extracted core the ramp case at ss_cold ended in a common-mode limit cycle until the sense bypass
       diodes in rx_cmfb (the design note "Common-mode loop on the extracted core"). The overload at 3 times full scale,
       200 kHz, range B (``make overload``, ``signoff sim records/sahel_echo_records.toml overload``, rx_fc
       and rx_out extracted, with the sense bypass) recovers to 10 mV 1.66 us (tt), 2.09 us (ss_cold) and
       0.56 us (ff_cold) after the burst, final common mode 0.689 to 0.726 V, with no latch (the design
       note "Overload recovery in range B"). ss_hot and ss_cold_rc_low were not run.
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
       (the design note "rx_out pfet headroom at ss_cold").
     - startup bench at ss_cold: idle current 6.1 mA for the channel and floating Vds 0.22 V; thd_a -46.7
       dBc and startup 4.8 us at ss_cold.

Review of the first release
---------------------------

The first release was read again block by block and its benches were run at corners and crossings outside
the four it was signed at. The limits then gained a fifth corner, ss_cold_rc_low (ss, 1.62 V, 0 C, res and
cap low), and the limits of the two drawn blocks. Figures in this table are from the run
``signoff run signoff/sahel_echo.toml`` of 2026-12-25 with rx_fc and rx_out extracted and the other
blocks schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - With slow transistors and low passives the first release gave pm_dm_a 40.8 degrees, pm_dm_b 46.1
       degrees and thd_a -41.5 dBc, because Rf, Cr and the Miller branches move apart from the
       transistors.
     - serious
     - Miller branch of 3.9 pF with a 3.07 kohm nulling resistor, cmfb sense resistors of 41 kohm with a
       68 pF lag and a 3.3 kohm lag leg, range switch of 14.4 mm (the design notes "Margin and distortion
       with slow transistors and low passives" and "Common-mode loop on the extracted core").
     - loop and thd benches at ss_cold_rc_low in CI: pm_dm_a 53.9, pm_dm_b 55.3, pm_cm_a 51.2 degrees,
       thd_a -45.8 dBc.
   * - 16
     - Fast transistors at the low supply and hot, with low passives, gave 49.5 and 49.7 degrees of
       differential margin and the highest noise.
     - serious
     - The fix of case 15.
     - Crossings on the schematic, outside CI (the design note "Crossings of process, supply,
       temperature and passives"): 61.7 and 57.4 degrees, 115.5 pA/rtHz, thd_a -48.3 dBc at ff, 1.62 V,
       85 C, res and cap low; extracted there 59.2 and 55.4 degrees, 115.2 pA/rtHz and -45.6 dBc.
   * - 17
     - The operating point falls back to a transient at the slow corners, and a fallback short of the
       settled state would give wrong ac and noise figures silently.
     - moderate
     - The cause was traced to the positive common-mode loop through the pair and Rf (the design note
       "Operating point convergence") and not removed. Each ac, noise and loop run prints how far its
       operating point lies from the settled transient at outp, outn, op and on.
     - rows op_settle_ac, op_settle_noise and op_settle_loop (at most 1 mV, every corner): below
       0.001 mV extracted.
   * - 18
     - The loop bench's probed channel repeated rx_channel's wiring, and the figure comparing them gated
       nothing.
     - moderate
     - rx_channel_open holds the one wiring with the probe nets brought out, and rx_channel
       instantiates it with those nets joined.
     - the loop bench and every other bench use the same subcircuit.
   * - 19
     - The MIM model has no bottom plate, and the pending list carried that as a row.
     - minor
     - Every MIM that stays schematic (rx_range, rx_cmfb, rx_bias) has an estimated bottom-plate
       capacitance from the kit's met3 area capacitance, or its bottom plate on a supply.
     - the schematics of those blocks; the row left signoff/pending.
   * - 20
     - The idle current doubles from tt to ff_cold, and power is specified at typical only.
     - moderate
     - Idle power is printed at every corner; the quiescent control was not tightened.
     - startup bench, idle_mw at every corner: 16.4 mW at tt, 10.0 at ss_cold, 12.7 at ss_hot, 37.4 at ff_cold and 10.1 at ss_cold_rc_low.
   * - 21
     - Range B noise is mostly current sources, so the stretch row of 100 pA/rtHz is missed at ss_hot.
     - moderate
     - Not yet done; further degeneration waits until the rest of the specification is built.
     - noise bench: 107.5 pA/rtHz at ss_hot and 91.1 at tt extracted; noise_b_stretch stays in
       signoff/pending.

Review of the plan for the second and third releases
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The planted CMFB fault latches the outputs at a rail, and the startup reading then exited with an
       error, which signoff takes for a crash and so for no catch.
     - serious
     - A latched or unsettled output is a measured result: settle_us is the whole span after the start,
       with final_cm_v beside it, and only a missing, garbled or too short file is an error.
     - tests of the startup reading in tests/test_measure.py (a latched record reads 18 and 20 us); the
       fault cmfb_input_swap on the startup row, which reads 18 us (ramp) and 20 us (preset) at every
       corner with the outputs at a rail.
   * - 23
     - The first release's 100 um fingers cannot meet the latch-up rules LU.2 and LU.3 of Magic's full
       rules (every diffusion within 15 um of a tap contact).
     - serious
     - rx_fc is drawn in 25 um fingers and rx_out in fingers of at most 27.5 um between tap stripes,
       the pair's n-taps on cs symmetric about its centroid axis, and the schematics' nf follow the
       layout (the design notes "rx_fc layout" and "rx_out layout").
     - drc of ``signoff run signoff/rx_fc.toml`` and ``signoff run signoff/rx_out.toml``: zero errors
       in the KLayout deck and Magic's full rules.
   * - 24
     - Under the swapped range drives, model and transistors take the same swapped network, so model_zt_b
       cannot show the fault.
     - serious
     - The model bench prints the model's own transimpedance of each range at 100 kHz and their ratio,
       held between 5.72 and 6.32 dB by the row model_range_ratio; a second fault entry with the same
       patch fails on it.
     - faults range_drive_swap_echo (echo_tt) and range_drive_swap_model (model_range_ratio); without
       the fault the ratio is 6.022 to 6.026 dB over the five corners.
   * - 25
     - A model linear below its limits gives -300 dBc for the long THD record, and one flat noise density
       is 16 dB high at 100 kHz and 15 dB low at 20 MHz.
     - serious
     - The output stage's second- and third-order terms from a dc sweep of rx_out; noise as en through
       the node admittance plus Rf and a white current, fitted to .noise at 300 kHz and 10 MHz; each long
       record prints its anchor beside the transistors.
     - model bench and ``make model-thd``, ``make model-noise``. The noise record meets .noise within
       0.2 dB at 3 and 20 MHz and is 1.7 dB low at 100 kHz (flicker). The THD record gives -34.3 dBc at
       1.0 Vpp against thd_a -46.6 dBc at tt, 12 dB pessimistic and not resolved (the design note "Real-number
       model of the channel").
   * - 26
     - The MIM alone is 0.145 mm2, most of it in blocks that stay schematic, so an area from lvs of the
       drawn blocks misses over half of the channel.
     - serious
     - The datasheet gives each schematic block an estimate from its MIM plates, resistors and transistor
       fingers, labelled as an estimate, with the routing factor that the two drawn blocks need.
     - datasheet area table, from ``python3 scripts/area_estimate.py`` and the lvs areas.

Review of the second and third releases
---------------------------------------

The landed channel was read again (netlists, benches, readings, model and notes) and schematic cases were
run. Figures in this table are from ``signoff sim signoff/sahel_echo.toml BENCH --corner CORNER`` at each
of the five corners, with rx_fc and rx_out extracted by the merged extraction and the other blocks
schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - A 1 Vpp tone at 1 MHz into inp, range A, drives the outputs into a rail-to-rail common-mode limit
       cycle at ss_cold (output common mode 0.10 to 1.39 V, 2.18 Vpp differential against 1.0). Half of
       the element's current reaches the inputs as common mode, and the path through the pair, the tail
       and Rf is positive, so the common-mode return ratio crosses 180 degrees near 0.6 MHz with 5.5 to 9
       dB of gain left.
     - serious
     - A tail cascode in rx_fc cuts the positive path at its cause, and the pair's well is forward-biased
       from rx_bias to give the cascode headroom at 1.62 V; the rx_cmfb lag leg is 4.9 kohm. An input
       common-mode hold (rx_cmhold) takes the element's common-mode current at the summing nodes, which
       the cascode had pushed through Rf into the output stage (the design notes "Common-mode loop" and
       "Range A distortion").
     - tone bench at the five corners in CI, rows tone_cm and tone_cm_1mhz: worst 32.9 mV (ss_cold) and
       27.6 mV (ss_cold_rc_low) against 100 and 300. At the crossings ss, 1.62 V, 85 C and ff, 1.62 V,
       85 C, both with low passives: 20.9 and 18.2 mV, 16.0 and 13.5 mV (``--at``, outside CI).
   * - 28
     - The sense bypass in rx_cmfb uses nfet_01v8_lvt, outside the four kit devices allowed, and treats
       only the start-up symptom of finding 27.
     - serious
     - Bypass removed.
     - tests/test_cells.py fails on any other kit device in cells/; startup at the five corners
       without the bypass: 6.23 us worst (ss_hot), 4.35 us at ss_cold_rc_low.
   * - 29
     - The benches cannot see a conditionally stable loop: the loop reading keeps the last crossover, and
       the mismatch bench averages a window that starts from the operating point.
     - serious
     - The loop bench prints the common-mode return ratio's phase at 1 kHz and the least gain at any
       180-degree crossing below crossover; the mismatch bench kicks the inputs with 0.5 mA of common-mode
       current for 200 ns and reads the extremes of its window.
     - tests/test_cm_readings.py; rows cm_gain_margin_a and cm_gain_margin_b (at least 20 dB): worst 43.7
       dB in both ranges (ss_cold_rc_low), phase at 1 kHz -176.7 to -179.1 degrees; mc_vocm and mc_vod
       from the window's extremes.
   * - 30
     - model_zt_b at 3 MHz hardly depends on the fitted amplifier, range A is never compared, and the
       model has no common-mode path.
     - moderate
     - The model's amplifier gains a zero; rows model_err_a_db, model_err_b_db, model_err_a_deg and
       model_err_b_deg on the worst error from 100 kHz to 1.5 times the bandwidth; the datasheet names
       the source of A0, GBP, p2 and the zero and says that the model has no common-mode path.
     - model bench at the five corners: within 0.9 dB and 6 degrees, apart from range A at
       ss_cold_rc_low, 3.26 dB at the top of its band, which signoff/pending lists with its records.
   * - 31
     - rx_out's control source runs in triode, source and sink differ by 16 %, and the quiescent current
       spreads from 2.0 to 15.8 mA per side, 37 mW idle at ff_cold.
     - moderate
     - The pfet cascodes take their gate from their own replica at their own density, and the floating
       pfet loop and the output pfets are l = 0.17 um (the design note "rx_out quiescent current spread").
     - iq bench in ``signoff run signoff/rx_out.toml``: 2.15 to 3.86 mA per side at the five corners
       (row iq_out, 2.0 to 5.3 mA); idle power in the datasheet, 25.6 mW at ff_cold (startup bench),
       against the 25 mW goal, listed in signoff/pending.
   * - 32
     - CI took 61 minutes on 8 cores because the extracted netlists keep one device per finger.
     - serious
     - ``make extract`` builds Magic's merge of parallel fingers with mult and the fingers' junctions, and
       each configuration names it as the cell's extracted netlist (the design note "Merged extraction
       of the drawn blocks").
     - tests/test_merged_extraction.py; ``signoff run signoff/sahel_echo.toml`` took 327 s on 8 cores
       with the merged netlists (spec 164 s, the three faults 161 s); ``.ci/run`` prints its own time on
       its last line.

Review of the plan for the common-mode and drawing issues
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - A single 100 mV limit at 1 MHz cannot be met at the 1.62 V, 0 C corners, where the input common
       mode at full scale passes the pair's headroom for part of each cycle.
     - serious
     - tone_cm holds 100 mV at 2 and 3.5 MHz and tone_cm_1mhz 300 mV at 1 MHz.
     - tone bench, both rows at the five corners, figures as in finding 27.
   * - 34
     - A catch device on the common source or sinks that track the tail cannot make the return ratio
       positive at DC, and a tail cascode lacks about 10 mV of headroom at ss_cold.
     - serious
     - The criterion is the gain margin at every 180-degree crossing below crossover; the tail cascode's
       headroom comes from the forward-biased pair well.
     - loop bench, rows cm_gain_margin_a and cm_gain_margin_b, figures as in finding 29.
   * - 35
     - A second common-mode path into rx_out would stay closed while the loop bench breaks only cmfb.
     - serious
     - The two common-mode loops are each opened where their feedback starts, with the other loops
       closed: rx_cmfb at cmfb and the input common-mode hold at its sense (holdmid and holdgate of
       rx_channel_open). The pair's own path stays closed and is what the crossing-gain figure reads.
     - loop bench, rows pm_hold_a and pm_hold_b (at least 50 degrees) beside the cm rows; tests/
       test_measure.py reads the hold of a macromodel against an ideal break within 1 degree. The bench
       prints the supply current with every loop closed (7.65 to 13.65 mA over the five corners).
   * - 36
     - Magic's merged devices keep one finger's mismatch unless they carry mult, merge aggressive gives a
       fractional M, and junction areas change with merging.
     - serious
     - mult = M on every merged device, merge conservative, the fingers' junctions per merged device.
     - tests/test_merged_extraction.py (spread of a merged device against its nf form, per-net junction
       check); the mismatch bench once merged and once with one device per finger: sigma of vocm_err_mv
       10.7 and 10.6 mV, of vod_mv 0.58 and 0.50 mV, before the input common-mode hold (the design note
       "Merged extraction of the drawn blocks").
   * - 37
     - One extracted layout of the whole channel would join the nets that the loop and power benches
       open.
     - serious
     - Not built yet: rx_range, rx_cmfb and rx_bias are not drawn, so the channel is not extracted whole,
       and the loop and power benches run on rx_channel_open with the drawn blocks extracted and
       estimates elsewhere.
     - none yet; rx_range, rx_cmfb and rx_bias stand in signoff/pending.
   * - 38
     - The tone bench set its drive once from the ideal transimpedance, so the tones gave 0.85 Vpp (res
       low) to 1.17 Vpp (ss_hot) and the tone rows tested less than full scale where Rf is low.
     - moderate
     - The drive is set in two passes, as in the THD bench: a 4 us run measures the swing and the 10 us
       run takes the drive scaled by it.
     - tone bench, five corners: every tone 1.00 Vpp within 0.2% at tt (vpp_* figures).
   * - 39
     - Range B noise rose from 91 to 105 pA/rtHz at tt after the common-mode repair, for a cause not
       found.
     - moderate
     - The cause is found: the pair's gm fell by 11% at tt, because the tail cascode leaves the tail 0.18 V
       and 6% less current, and the forward-biased well lowers gm/Id by 4%. Every current source referred
       to the input rose with it. The least noisy design that keeps every locked row is not built yet.
     - noise_groups bench of records/sahel_echo_records.toml (``make noise-breakdown``), tt and ss_hot on
       the schematic, and the same bench on the design before the repair (the design note "Range B input
       noise").
   * - 40
     - A difference amplifier's pairs would see the whole input and leave HD3 near -30 dBc at 3 MHz.
     - serious
     - rx_pga is an inverting fully differential amplifier fed as a current by the R-2R ladder, so its
       pairs see only the loop's error.
     - tgc_thd at codes 17, 30 and 35, five corners (row tgc_thd).
   * - 41
     - The PGA's common mode reaches its pair through the strings, the same positive path that gave the
       transimpedance stage its limit cycle.
     - serious
     - The pair's common-mode path is cut at its loads, which are diodes for the common mode, and the
       common-mode loop is read where all its paths start, between the output drains and tgc_out.
     - tgc_loop (rows pga_pm_cm and pga_cm_gain_margin), five corners; tone bench at code 17 (rows
       tgc_tone_cm and tgc_tone_cm_1mhz).
   * - 42
     - A coarse step changes the PGA's noise gain, so its own offset moves the output DC, and a glitch row
       on nominal devices reads near zero for any design.
     - serious
     - The PGA input offset is held to 3 mV over 30 samples at ss_cold, and the pedestal is read on 10
       samples.
     - mismatch bench, PGA offset at codes 29 and 30, 30 samples at ss_cold (row mc_pga_offset);
       tgc_glitch, codes 28 to 31, 10 samples at ss_cold (row tgc_glitch).
   * - 43
     - Make before break on a trigger jump would join distant taps and put the gain near +14 dB for 50 ns
       at the transmit, and a code_start above 35 left the PGA with no input.
     - serious
     - The overlap is kept for single steps only, a trigger or reset changes the enables on one edge, and
       code_start and code_stop above 35 act as 35.
     - tgc_seq bench in Icarus (rows tgc_seq_failures and tgc_seq_reset) with the planted fault
       seq_no_overlap; tgc_ramp starts with a trigger jump from code 35 to 0 (row tgc_jump).
   * - 44
     - A ladder unit of 4 kohm would miss the noise budget and put a tap pole near 70 MHz.
     - minor
     - Unit R of 1.2 kohm, the leg's noise then 6.3 nV/rtHz per side.
     - tgc_noise at code 35, both ranges, five corners (rows tgc_noise_a and tgc_noise_b).
   * - 45
     - THD −42.9 dBc with fast transistors at 1.62 V, because the l = 0.16 um output pfet's current
       follows the output.
     - serious
     - Loop pfets at l = 0.17 um.
     - thd bench, fast, 1.62 to 1.8 V (row thd_a_ff_low_supply).
   * - 46
     - A series probe alone at codes 24 to 30 and 35 read the PGA differential margin 5 degrees high,
       missing code 0.
     - moderate
     - Double injection at every tap-0 code and code 35.
     - tgc_loop, five corners (row pga_pm_dm).
