Design review findings
======================

The design review of the annulus architecture reported nine findings. This table keeps the project's own record of each one: the case that failed, how severe it is, what the design does about it, and the test or run that covers it. A planned cover names its step in the order of work of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The latch input sat at VDDA minus a load drop minus a VBE and moved from 0.59 V to 0.96 V over the corners, too low at ss, -40 C for a fast StrongARM.
     - high
     - The second stage of flash5_slice (M9 to M11) has rppd loads R3 and R4 to VDD, so the latch input sits a fixed drop below VDD at every corner.
     - The decision bench prints vcm_latch_v at the nine points in every `signoff run` of signoff/flash5.toml. `make study-crossings` runs it at ss, -40 C and at ff, 125 C with both supplies at minimum, and doc/flash5.md gives the window. The full crossings configuration follows in step 8.
   * - 2
     - The kit's npn13G2 area mismatch of 10 % per instance gives 5 to 7 mV of untrimmed slice offset against a 2 mV row.
     - high
     - A 5-bit trim steers binary fractions of a unit current into the preamp loads. The unit mirrors VBT, which tracks the tail current, so the input-referred step scales with VT. The offset bench searches the code on each sample before it measures the residual.
     - The offset bench on the slice schematic (rows offset_sigma and offset_raw_sigma), and tests/test_offset.py, which compares the raw sigma over 20 samples at tt, 27 C and 125 C with 2 x VT x 0.1. The comparison misses by 23 % and 25 % and is listed in signoff/pending, because the followers and the MOS stages add to the input devices.
   * - 3
     - With the input stepped at the falling edge, the preamp recovered before the measured interval, so a halved tail could not fail decision_time.
     - high
     - The decision bench steps the input from the opposite full scale 500 ps before the rising edge and scores a wrong or missing decision as one full period.
     - The decision bench (row decision_time), and `make study-halved`, which times the slice schematic patched by tests/faults/tail_mirror_halved.patch at the nine points. The halved tail costs 5 to 44 ps and fails no point that the design as drawn meets, so doc/flash5.md records that this stimulus does not catch it. The [[fault]] entry follows with the slice layout in step 3.
   * - 4
     - The tap-short fault made the static bench probe nets inside the slices, which a layout fault cannot reach, so the run crashed instead of failing DNL.
     - high
     - The static bench will probe only nets labelled in the flash5 top cell, and VCE moves to the soa bench.
     - Planned with the flash5 top in step 5, by the ladder_taps_shorted_dnl [[fault]].
   * - 5
     - A transient of 31 model slices and 2,160 offset transients brought CI to 45 to 88 minutes on two cores.
     - high
     - The offset bench works on operating points alone, every transient bounds its step at 10 ps, and each ngspice run keeps to one thread.
     - CI prints the wall time of each configuration, and doc/ci_budget.md holds the CPU seconds of each bench measured on the schematic.
   * - 6
     - A common-mode error of 50 mV cut the preamp gain at threshold from 3.2 to 1.5.
     - high
     - flash5 accepts +-25 mV of input common-mode error and brings out VCMO for the CTLE's servo.
     - Planned in step 8, by the crossings at +-25 mV of input common mode. The preamp_gain stretch row of signoff/flash5.toml tracks the gain at threshold.
   * - 7
     - With the follower sinks off in power-down, the followers floated toward VDDA and put 1.38 V on a latch gate.
     - medium
     - A diode-connected sg13_hv_nmos (M7, M8) from each follower output to VSS keeps a trickle flowing in power-down and whenever VDD is down, so the follower output stays below 1.35 V.
     - Planned with the soa bench and the lv_voltage row in step 5.
   * - 8
     - Latches and the clock tree took 2.2 mA against 1.3 mA planned, and simple mirrors drew 101 uA per slice from VDDA.
     - medium
     - Every share is set from measured cells. The preamp tails are cascoded.
     - The decision bench prints the slice's own VDDA and VDD currents at the nine points, and doc/flash5.md gives them at ff, 125 C. They leave 0.58 mA for the encoder and the clock tree and no 0.5 mA margin. The dynamic bench follows in step 6.
   * - 9
     - `annulus bench` ran DNL and tdec without mismatch and emptied the sign-off folder.
     - medium
     - signoff/flash5_char.toml will add stretch rows with samples, and `annulus bench` will write under build/bench/flash5.
     - Planned in step 8, by a CLI test with --mc 2.

Second review cases
-------------------

A second reading of the plan raised five cases. Each one that held is kept here, with what was run for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Case
     - What was run or decided
     - Status
   * - 2.1
     - At ss, VDDA is 1.57 V, so a CTLE with loads to VDDA and its output held at 1.40 V can swing only +-0.34 V, short of the +-0.40 V that flash5 needs.
     - Nothing was simulated, because the CTLE is not drawn. The rule is written into the todo:ctle:bench/tran row: the tran bench prints the output swing at ss with VDDA at 1.57 V.
     - Solved in the slice redraw. The shared common mode is now 1.33 V, which leaves the CTLE 0.24 V of rise above it at ss with VDDA at 1.57 V, as the section Input common mode of the flash5 datasheet works out by hand and by one simulation. The todo:ctle:bench/tran row keeps its words about 1.40 V, because the pending list may only be narrowed, and the tran bench will read the swing against 1.33 V.
   * - 2.2
     - No flash5 bench shifts data through the trim chain of 31 slices, so a hold failure between slices would go unseen.
     - tests/test_trimreg.py loads two words into one flash5_trimreg at three corners and checks clock-to-Q against the hold need of the next flop. The chain through all slices is not built, and the todo:flash5:trim row carries the clocked bench that must check every register and TDOUT.
     - Open and listed.
   * - 2.3
     - The dynamic bench reaches at most eight codes, so a missing Gray OR input for one code would pass every row.
     - The encoder is not built. The todo:flash5:encoder row carries the gating test of all 32 thermometer codes and every single-bubble pattern.
     - Not built yet, listed.
   * - 2.4
     - The crossings run only the shortest bench and never oppose VDDA and VDD.
     - `make study-crossings` runs the decision bench at ss, -40 C and ff, 125 C with both supplies at minimum, and with VDDA at 1.73 V against VDD at 1.08 V and the reverse. The slice decides correctly at all of them, and doc/flash5.md gives the figures. The offset and soa benches at the crossings follow with the crossings configuration, as the todo:flash5:crossings row says.
     - Decision bench handled, the rest listed.
   * - 2.5
     - With PD high the ladder still draws 200 uA from VRP and IBIAS 20 uA, and a bench that reads only VDDA and VDD would miss both.
     - The powerdown bench is not written. The todo:flash5:bench/powerdown row carries the rule that ileak_ua sums VDDA, VDD, VRP and IBIAS and that the port table says what interrupts the ladder and IBIAS currents.
     - Not built yet, listed.

Review of the reference ladder
------------------------------

One fresh reviewer read flash5_ladder and the primitives under it at commit 0acd8c5, against the architecture and the locked limits. It ran small ngspice decks of its own with the kit's models, the shields check on copies of the built GDS, and arithmetic on the drawn cells. Each finding below was acted on in commit 8212492 or later.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 3.1
     - The ladder was 45.22 um wide, with segments standing upright in two columns and a ring round them. Even at its least pitch the block's box came to 83,494 um2 against the 80,000 um2 area row.
     - high
     - The segments lie turned by 90 degrees, the ring gave way to a ptap strip and one spine, and the cell is 14.93 um wide. The plan still misses while the slice is 3.6 times its share.
     - test_ladder_is_narrow, and test_block_plan_fits_the_area_row_with_margin, which is listed as a miss in signoff/pending until the slice redraw.
   * - 3.2
     - With 0.25 pF on each tap the loaded ladder's slowest mode took 2.06 ns at tt, 27 C, so half of a kick was still on tap 16 at the next rising edge.
     - medium
     - The tap capacitors are 46 fF. The residual at the next edge is now 0.62 to 2.80 % of the peak over the nine points, and the peak is 15 mV a femtocoulomb, so the slice's kick charge decides in the dynamic bench whether the capacitor stands.
     - The ladder bench and the project's row ladder_memory in signoff/flash5.toml, and test_kick_peak_matches_charge_over_capacitance.
   * - 3.3
     - The shields check read only Metal3, so a tap moved to Metal4 without a shield passed.
     - medium
     - A tap net may hold nothing larger than a via pad on any metal but its route and the device metals named by --devices, Metal1 and TopMetal1 for flash5_ladder.
     - test_tap_running_on_metal4_fails and the other new cases of tests/test_shields.py.
   * - 3.4
     - VRN and VRP each entered through one Via1 and one Via2 cut, up to 40 ohm in series at the high corner, a gain error of up to 3.9 % that capacitance-only extraction hides.
     - low
     - Each end lands on its bar through a row of 17 to 19 cuts on each via level.
     - test_reference_ends_land_through_rows_of_cuts.


Review of the slice plan
------------------------

One fresh reviewer read the requirements, the locked limits, the architecture, the slice datasheet as built and the issues that follow it. It worked by arithmetic and ran no simulation. The rows below keep its findings as the project acts on them, numbered as the review numbers them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - At ff, 125 C the slice shares add to 5.42 mA, the ladder is nearer 0.22 mA with bcs rppd, and the clock tree adds about 0.6 mA, so flash5 reaches 6.02 mA against the 6 mA of supply_current before the encoder, and every latch candidate adds current.
     - high
     - One comparator may draw at most 144 uA from all supplies at ff, 125 C and 500 MHz, and the encoder 0.15 mA. The first is the project's stretch row slice_current on the decision bench's islice_ua. With the redrawn latch the slice draws 163.2 uA there on the schematic, so the row is missed and the cut is still to be found.
     - The decision bench prints islice_ua at the nine points in every `signoff run` of signoff/flash5.toml, and the latch bench prints the latch's own ivdd_ua and clk_load_ff. The encoder row follows with the encoder, and the dynamic bench with the flash5 top.
   * - 11
     - With the tails off in power-down and the inputs at VDDA, as a CTLE powered down beside flash5 leaves them, the emitter nodes EA and EB float up until the off tail stack's leakage matches the npn13G2 current, to 1.375 V at ff, 125 C, on the drains of the sg13_lv cascodes M3 and M4 whose gates are at 0 V. That is past the 1.35 V of lv_voltage, and a VDDA-first ramp does the same.
     - high
     - Each emitter node has a trickle to VSS of two diode-connected sg13_hv_nmos in series, M12 and M14 on EA, M13 and M15 on EB, each w = 1.0 um and l = 0.5 um. They hold EA at 1.237 V at ff, 125 C, and at 1.300 V with VDDA at 1.73 V against ss MOS devices at 125 C (finding 5.1). sg13_hv_nmos cascodes were not taken, because they need more gate-source voltage than the tail's headroom gives at ss, -40 C.
     - The bench slice_powerdown writes operating points with the inputs at VDDA, at the top of the input range and at VDDA with VDD off, and the project's stretch row slice_powerdown_lv holds the largest sg13_lv terminal voltage under 1.35 V at the nine points of every `signoff run`. The fault emitter_trickle_missing removes the trickles and tests/test_lv_voltage.py must then fail. The bias block's power-down bench follows with the bias block.
   * - 14
     - At a 1.40 V common mode and ss, 125 C the on-side load of about 5.59 kOhm carries about 68 uA, so the collector of an input device sits near 1.19 V, and a base at 1.60 V is 0.41 V forward of it, 0.43 to 0.47 V with the common-mode error and an end trim code. The CTLE cannot reach 1.60 V either at VDDA 1.57 V.
     - medium
     - The shared common mode is 1.33 V. By hand and in one simulation each, the base-collector bias at the same worst point is 0.366 V, the CTLE keeps 0.24 V of rise, and the lower pair's emitter keeps 0.320 V at ss, -40 C, above the 0.28 V that its tail and cascode need. The ladder runs from 1.13 V to 1.53 V.
     - The offset and decision benches print vbc_max_v, and the project's stretch rows vbc_max and vbc_max_trimmed hold it under 0.4 V at the nine points of every `signoff run`, the second after the trim search of each mismatch sample.

Review of the latch redraw
--------------------------

One fresh reviewer read the redrawn flash5_latch, its benches and the datasheet at commit fa4b619, against the architecture. It ran small ngspice decks of its own on the schematic and on the extracted netlist at tt, 27 C, and worked the rest by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 4.1
     - With a constant input the extracted latch decides Q high down to -3.0 mV and low from -3.5 mV, on its first edge as on every later one, so its failure at 1 mV is a fixed offset and not memory. Setting every extracted resistor to 1 mOhm leaves it, and the two halves differ by 0.1 to 0.3 fF on SB, RB, S and R and in the coupling of Q and QB onto them.
     - high
     - The layout is now a mirror image net for net, with SB and RB, Q and QB swapping rows at the axis and VSS shields between them. Only the crossing differs, by 0.059 fF, and the extracted latch keeps -1.6 to +4.3 mV of nominal offset, so latch_clock_to_q_1mv is still missed at three points.
     - The latch_offset bench at --samples 0 on the extracted netlist, and the latch bench's tq1_ps, at the nine points in `signoff run`.
   * - 4.2
     - Each input pin swings by 240 to 505 mV on the clock edge, because DP and DN fall by VDD through the gate-drain overlap of M2 and M3 and 0.9 fF of wiring onto a pin that the bench holds with about 2 fF behind 3.4 kOhm.
     - medium
     - Not acted on yet. The latch bench should load each input with the second stage's own output capacitance from the extracted slice, and the cell may take a neutralising pair or a smaller input pair.
     - The stretch row latch_kickback, and later the dynamic bench's kickback_mv.
   * - 4.3
     - 31 latches at the extracted 18.9 fF of clock load draw 0.39 mA at ff, 1.32 V and 500 MHz, two thirds of the 0.6 mA that the budget holds for the whole clock tree.
     - medium
     - Not acted on yet. The clock-driven gate area (M1 at 5.0 um) and the CLK wiring are to be cut in the next layout, and the tree priced from its extracted loads.
     - The latch bench's clk_load_ff, and a clock tree bench with the flash5 top.
   * - 4.4
     - Both benches drive one latch from a leaf sized for one latch and time from the CLK pin, so they hide the tree's edge rate and skew. 10 ps of skew between slices is 4.7 mV of threshold error for a full-scale sine at 3/8 of fs.
     - medium
     - Not acted on yet. A skew and edge-rate budget for the clock tree is to be set with the flash5 top, and the latch bench run at the edge it gives.
     - The dynamic bench on the extracted top.
   * - 4.5
     - reset_mv read only DP, DN, SB and RB, so a slow reset of S and R, which pull down through 0.15 um devices, would not show.
     - low
     - The latch bench now reads S and R against VSS and SZ and RZ against VDD as well.
     - The stretch row latch_reset at the nine points in `signoff run`.
   * - 4.6
     - When S wins, Q rises through S, SZ and M24, two gate delays, and when R wins it falls through M10 in one, against the architecture's one gate delay for each of Q and QB.
     - low
     - Not acted on. The latch bench times the later of Q and QB, and the decision bench times Q in both polarities, so each path is measured.
     - The latch bench's tq10_ps and tq1_ps and the decision bench's tdec_ps.

Review of the slice redraw
--------------------------

One fresh reviewer read the redrawn slice, trim register and ladder, the input common mode, the power-down bench and the block plan at commit efa5986, against the architecture and the locked limits. It ran ngspice decks of its own on copies of the slice schematic netlist, read the built layouts with KLayout's Python, and worked the rest by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 5.1
     - With the emitter trickles as two w = 0.3 um, l = 2 um devices in series, EA reaches 1.341 V in power-down at ss MOS with the bcs npn13G2 corner, 125 C and VDDA at 1.73 V, a crossing that the nine signed-off points do not hold. Under mismatch the mean is 1.343 V with a sigma of 2.6 mV, so mean plus three sigma is 1.351 V against the 1.35 V of lv_voltage.
     - high
     - M12 to M15 are now w = 1.0 um, l = 0.5 um, still two in series on each node.
     - The section Power-down of the preamp of the flash5 datasheet gives the study at that crossing. The stretch row slice_powerdown_lv runs at the nine points of every `signoff run`, and the crossings configuration of todo:flash5:crossings must run slice_powerdown with VDDA at its maximum.
   * - 5.2
     - A single diode-connected trickle on each emitter node moved the threshold of comparator 31 at ff, 125 C by -1.93 mV and +1.06 mV for a common-mode error of +25 mV and -25 mV, against -0.83 mV and +0.02 mV with no trickle, which a trim made at one common mode cannot take out.
     - medium
     - The trickle is a series pair, which the reviewer found to move the threshold as little as no trickle at all.
     - The crossings at +-25 mV of input common mode, planned with todo:flash5:crossings.
   * - 5.3
     - The pitch added the slice and register heights with no gap, but the register's NWell at its top edge then lies 0.03 um from the slice's ptap ring, against the 0.24 um of NW.f. The trim pins of the two cells also lie in different orders, and with the left edges aligned the Metal2 stubs short T2 to TB2 and TB4 to T0.
     - high
     - The comparator pitch now keeps a 0.24 um gap, 29.18 um in all, and the block plan grows to 70,316 um2. A scratch configuration holding the two built cells stacked with that gap passed DRC, and failed NW.f, M2.a and M2.b with no gap. The pins are to be reordered on Metal3 over the register in the comparator cell.
     - test_default_pitch_is_the_comparator_height and test_block_plan_fits_the_area_row_with_margin. The comparator cell, with its DRC and LVS, comes with the trim chain.
   * - 5.4
     - The 1.33 V common mode leaves little on each of its limits. At ss, 125 C the base-collector bias of comparator 1 at the top of the range with +25 mV of error and code 0 is 0.358 V with the bench's 30 uA tails, 0.392 V with 10 % more current and 0.424 V with 20 % more. preamp_gain would need about 21 % more tail current at ff, 125 C. The lower pair's emitter keeps 0.320 V at ss, -40 C against the 0.28 V its tail needs, and with +25 mV of error the top of the input range is only 15 mV under VDDA at ss for the CTLE.
     - medium
     - Not acted on yet. The bias block must hold the product of tail current and load resistance over the corners, for instance with a current proportional to VT over an rppd resistor, rather than mirror a fixed IBIAS. The CTLE issue takes the 15 mV figure as its linearity limit.
     - vbc_max and vbc_max_trimmed with the bias block in place of the bench's references, at ss, 125 C and at +-25 mV of common-mode error.
   * - 5.5
     - The plan sends VBN, VBC and VBT as gate voltages from row 16 to comparators up to 470 um away, with no budget for the drop in VSS. 10 mV between a slice's VSS and its bias reference changes the slice current by -16 % at tt, 27 C and -7 % at ff, 125 C, and 16 comparators on a 3 um Metal5 VSS strap drop about 18 mV at its far end.
     - medium
     - Not acted on yet. The bias block is to send currents to a local diode for every row or two, with a VSS mesh on the top metals and at most 1 mV between the bias reference and any tail.
     - A static bench of the flash5 top on extracted supplies that prints the spread of tail current over the rows.
   * - 5.6
     - The lanes that the plan runs over the comparators have little room. The slice leaves 11.5 um of free full-height Metal4 columns and 2.7 um of Metal3, so the Q lines, the clocks, the inputs, the bias lines and the supplies land on Metal5 over the OUTP and OUTN trunks and the latch input lanes, which are sensitive to a fraction of a femtofarad.
     - medium
     - Not acted on yet. The comparator cell is to carry a Metal5 VSS shield over those nets and its lanes on the top metals.
     - The extracted comparator with its lanes, with the nominal offset found by decisions.
   * - 5.7
     - With the trim units at l = 2 um the mid-code step (15 to 16) spreads by 0.37 units in 300 Monte Carlo samples of the trim units at tt, 27 C, against 0.145 units at l = 6 um. MU4's drain sits at 0.146 V at ss, -40 C, which leaves it about 5 % short, so the mid step is 0.71 to 0.78 of a normal step. The worst of 31 slices may then keep about 1.6 mV of residual at tt, 125 C.
     - low
     - Not acted on yet. MP4 and MN4 are to be widened to 16 times the width of the least significant switch, and a Monte Carlo test of the trim steps' monotonicity added. The wider switches put about five times the switch drain area on OUTP and OUTN, so the change waits for a decision bench run with them, against the 22.6 ps that decision_time has to spare at ss, 125 C. The reviewer's tracking figures agree with the datasheet's, a step 1.57 times larger at 125 C than at -40 C.
     - offset_sigma at 125 C in every `signoff run`, 20 samples a point. The monotonicity test is not written yet.

Review of the decision path
---------------------------

One fresh reviewer read the requirements, the architecture, the datasheet, the sign-off configuration and the two decision-path issues before they were filed. Findings 15 and 16 come from measurements at review on commit daa1411, and findings 17 to 21 from arithmetic. The rows below keep them as the project acts on them, numbered as the review numbers them. Finding 15 belongs to the wire-resistance issue and is not entered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The decision bench found its threshold from the latch input with the clock held low, so the extracted latch's nominal offset of -1.6 to +4.3 mV turned the 1 mV decision, and the extracted slice decided wrong at tt, 27 C, ff, 125 C and ss, -40 C.
     - high
     - benches/decision.sp finds the threshold from the slice's own clocked decisions, by a successive-approximation loop in one transient of 22 cycles: five trim bits at the ideal threshold, then ten input bits down to 0.1 mV, one decision a cycle, each held by a sample-and-hold. The timed steps then land 1 mV either side of that threshold.
     - test_threshold_by_decisions_matches_the_dc_crossing, test_series_voltage_moves_the_threshold_by_itself_over_the_front_gain and the search-range cases of tests/test_decision.py, and decision_time on the schematic at the nine points of every `signoff run`. On the present extracted slice at ss, -40 C the transient takes 121 CPU seconds, against a goal of 10, which issue 11 takes up.
   * - 17
     - Taking a CMOS latch's 17 to 19 mV of offset into the trim would need a range of +-59.5 mV, 1.7 times the trim current, which lifts the base-collector bias of comparator 1 at ss, 125 C to about 0.41 V and adds 8 to 9 uA a slice.
     - high
     - A candidate qualifies only with at most 5.0 mV sigma of offset at the slice input at 125 C, measured by decisions with mismatch on the decision path alone (row path_offset of signoff/decision_path.toml).
     - The datasheet's section Decision path study, from `make study-path`: row path_offset over 20 samples at tt for each candidate. Only c, at 4.40 mV, and d, at 4.15 mV, qualify at 125 C, against 11.58 mV for a and 5.92 mV for b. The chosen d keeps the present trim range.
   * - 18
     - A trim code searched again at each temperature hides how far one code drifts. The latch's share at the slice input grows 1.61 times from 27 C to 125 C and the trim step 1.29 times, so a code found at 27 C would leave about 2.9 mV sigma at 125 C.
     - high
     - benches/code_drift.py searches the code at 27 C and holds it at -40 C and 125 C on the same 20 samples, and the datasheet states the calibration rule that follows.
     - benches/code_drift.py through `make study-drift`, with tests/test_code_drift.py. Held from 27 C the residual is 0.46 mV sigma at -40 C and 1.38 mV at 125 C, against 0.38 and 0.67 mV when searched there, so the datasheet's rule calibrates at start-up and again after more than 67 C of change.
   * - 19
     - The offset row by decisions on the extracted slice cannot fit the CI budget: the extracted slice took about 44 CPU seconds a sample for its DC sweeps alone, and the plan can spend about 10.
     - high
     - The decision bench carries the method, one transient a sample with the search inside it. Its cost on the extracted slice is dominated by the sparse factorisation of the wiring network, 94 of 121 CPU seconds at ss, -40 C, and ngspice's KLU solver, which would cut it, stops on the npn13G2 with a time step too small.
     - Open, in issue 11, which lands the offset row by decisions within the budget.
   * - 20
     - The benches loaded Q with 5 fF, while Q drives a lane of about 470 um to the encoder, 60 to 80 fF and three gate inputs, which adds about 0.2 ns at ss, -40 C.
     - high
     - The decision bench loads Q and QB each with the longest lane of the block plan, 480 um of Metal5 at a 1.25 um pitch, 77.6 fF and 211 ohm in four sections into three encoder gate inputs. The hold latch's output stage drives it. The datasheet's section Timing at ss, -40 C adds leaf, decision, encoder, setup and skew.
     - test_lane_matches_the_kit_per_length_values, and decision_time on the schematic at the nine points. With the lane the drawn slice took 865.5 ps at ss, -40 C. The chosen path takes 357.9 ps there and 376.9 ps at ss, 125 C on the schematic, and the datasheet's timing line leaves 27 ps with an encoder of 13 stages.
   * - 21
     - The clock leaf sat outside every current share, while 31 extracted latch clock pins alone draw 0.43 mA at 1.32 V and 500 MHz.
     - medium
     - The decision bench counts the leaf's supply with the slice's, and the project's row slice_current holds the two together at 158 uA at ff, 125 C. The clock tree's share falls to its trunk, 0.15 mA. Each candidate's clock load is printed as clk_load_ff.
     - test_leaf_current_matches_a_capacitor_of_the_clock_load and test_common_mode_and_currents_match_hand_values. The chosen path draws 348.1 uA with its leaf at ff, 125 C, so slice_current stays missed.

Review of the decision-path choice
----------------------------------

One fresh reviewer read the decision-path change at commits 5798ae3 and 94221f5, against the architecture, the earlier findings and the locked limits. It ran ngspice decks of its own through `signoff sim`, with a copy of the decision bench that takes extra capacitance and crossing corners and that reproduces the bench's 357.9 and 376.9 ps for d, and worked the rest by arithmetic. The rows keep its findings as the project acts on them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 6.1
     - d's margin at ss, 125 C is the preamp's recovery from the full-scale step. Extra capacitance on each of OUTP and OUTN gives 381.6 ps with 0.5 fF, 387.7 ps with 1 fF, 408.3 ps with 2 fF and 592.6 ps with 3 fF, against 376.9 ps without, and the extracted drawn slice carries 19.1 and 27.3 fF there. a, given the same front-end wiring, fails too, so the study's wired columns do not compare like with like. (run)
     - high
     - Not acted on yet. The datasheet's section Choice gives the sweep and says that d leads on the schematic only. Issue 20 is to put a recovery fix, such as a clamp of the preamp output swing, into the schematic before the layout, with a capacitance budget for each front-end net, and to rank the candidates again on one wiring model.
     - Open, issue 20: a sweep of OUTP and OUTN capacitance at ss and ff with wcs devices at 125 C, then the extracted slice at the nine points.
   * - 6.2
     - At ff MOS devices with wcs resistors, capacitors and npn13G2 at 125 C, a crossing outside the nine points, d's upward decision is wrong on its schematic at VDDA 1.73 V and 1.57 V, also with a 2 ps step. The latch fires while LP - LN is still -2.0 mV, SB and RB stall together near 0.68 V, S and R both rise, and Q runts to 0.554 V on its lane. It passes at 85 C, at VDD 1.08 V and with 1.5 mV of overdrive, and the mirror crossing ss with bcs passes. (run)
     - high
     - Not acted on yet. The crossing joins the corners that todo:flash5:crossings must run for decision_time, and the recovery fix of 6.1 is the mend.
     - Open, the crossings of issue 12 and todo:flash5:crossings.
   * - 6.3
     - d draws 348.1 uA at ff, 125 C, 367.4 uA at the ff and wcs crossing, and 31 comparators with the ladder, bias, trunk and encoder come to 11.4 mA against the 6 mA of supply_current. The preamp core, followers and leaf alone take 151.8 uA of the 158 uA share. The bench charges the lanes at two toggles in six cycles, while the dynamic bench's sine at 3/8 of fs toggles about 18.8 comparators a cycle, about 1.0 mA of lane charge for the block. (arithmetic and run)
     - high
     - Not acted on. No candidate met the share, and the datasheet's section Current gives the shares and says that the speed at ss, 125 C and the current pull against each other. slice_current stays a missed stretch row.
     - The stretch row slice_current at the nine points of every `signoff run`, and later itotal_ma of the dynamic bench.
   * - 6.4
     - At 2,060 um2 and the slice's width the comparator pitch grows from 29.18 um to about 44 um, the ladder to about 696 um and the block to about 99,900 um2, against the 80,000 um2 of the area row. About 1,280 um2 is the largest slice that keeps the plan's 10 % margin. (arithmetic)
     - high
     - Not acted on. The datasheet's sections Choice and Block plan say that the plan does not hold with d as estimated. The layout decides the real area.
     - Open, issue 20: slice_area on the laid-out slice and test_block_plan_fits_the_area_row_with_margin on it.
   * - 6.5
     - A fan-out-of-4 stage of the encoder's least inverter, n 0.5 um and p 1.0 um, takes 127.3 ps at ss, -40 C and 126.6 ps at ss, 125 C, against the 107 ps of the first timing line, so 13 encoder stages do not fit 2 ns. The wired decision adds about 87 ps and the coupling between the Q and QB lanes 13 to 14 ps, which leaves about 10.5 stages. (run and arithmetic)
     - high
     - The datasheet's timing line now uses 127 ps a stage and says that only about 11 stages fit, and that an encoder of more must register its Gray bits first, with the added loop delay in the NTF model.
     - Open, issue 13: the timing of the drawn encoder at ss, -40 C and ss, 125 C.
   * - 6.6
     - With tail_mirror_halved applied, d fails decision_time only at ss, 125 C, by about 2 ps, 401.7 ps with the bench's step and 402.5 ps with a 2 ps step, and adding breakpoints alone moved the figure by 3.5 ps. Any mend of 6.1 or 6.2 will hide the fault. (run)
     - medium
     - Not acted on yet. The fault belongs to issue 12, which lists it as flash5:faults:tail_mirror_halved with this analysis where it passes.
     - Open, issue 12.
   * - 6.7
     - The 67 C calibration step of the first rule came from the downward step alone. Upward, the drift over 98 C is four times larger, a straight line gives about 1.0 mV at a 67 C rise, and the held drift at 125 C follows the code by about -0.25 mV a code, so the trim step grows faster with temperature than the offset. Only tt was run. (arithmetic on the team's figures)
     - medium
     - The datasheet's rule now repeats the calibration after 50 C, with the straight-line estimate of about 0.94 mV named as an estimate. Runs upward at ss and ff, and the temperature coefficient of the VBT current as a variable of the bias block, are not done.
     - benches/code_drift.py with --search-temp and --temps, run upward at ss and ff, not yet run.
   * - 6.8
     - The offset row by decisions cannot fit CI with d. The decision bench on the extracted drawn slice took 95 CPU seconds at ss, -40 C in the reviewer's run, 121 in the team's, so 180 samples would take 5 to 7 CPU hours against 9 CPU minutes. A copy with the wire resistance merged away takes 14.2 CPU seconds with the same threshold at ss, -40 C but a different trim code at tt, 125 C. (run)
     - medium
     - Not acted on yet. Issue 11 is to shorten the offset deck to about 12 cycles, compare rc and capacitance-only extraction of d over 20 samples, and otherwise combine schematic Monte Carlo with the shift of the nominal extracted slice.
     - Open, issue 11: doc/ci_budget.md priced on d's extracted netlist.
   * - 6.9
     - On the extracted drawn slice the search ended at 377.85 to 379.25 mV with code 16, although keeping the trim bit at code 16 means that the slice decided high at 375 mV. Its decisions depended on their history by 3 to 4 mV, and the bench printed a threshold anyway. (run)
     - medium
     - The decision bench now stops with an error when, with a trim code inside the range, the threshold lies more than 0.1 mV above the ideal one or more than 3 mV below it.
     - test_threshold_that_contradicts_the_trim_search, with shifts of the input search just past and just inside each bound.
