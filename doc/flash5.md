# flash5 datasheet

flash5 is the 5-bit flash quantizer of annulus. This datasheet grows with the block. So far it covers the preamp core, flash5_preamp, the comparator slice built around it, flash5_slice, with its trim register flash5_trimreg, and the reference ladder, flash5_ladder. The slice exists as a schematic and a layout, and every slice figure below comes from the schematic netlist. The layout predates the decision path that the section Decision path study chose. The block takes its input at a common mode of 1.33 V, and the block plan at the end shows how 31 comparators, the ladder, the encoder, the bias block and the clock tree fit the area row.

## Preamp core

The core compares the input pair with two ladder taps at once. Pair A (Q1, Q2) takes VINP against tap k on VTP, pair B (Q3, Q4) takes VINN against tap 32 - k on VTN, and the collectors are cross-connected so that OUTP - OUTN crosses zero at the threshold (2k - 32) x 12.5 mV. Each pair has its own sg13_lv_nmos tail, mirrored from VBN, and the loads are two rppd resistors to VDDA.

| Device | Kit device | Size |
|---|---|---|
| Q1 to Q4 | npn13G2 | Nx = 1, 0.07 x 0.90 um emitter |
| R1, R2 | rppd | w = 1 um, l = 19 um, b = 0, 4981 ohm nominal |
| M1, M2 | sg13_lv_nmos | w = 4 um, l = 0.5 um, ng = 2 |

### Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | input | analog input pair, on Metal2 |
| VTP, VTN | input | ladder taps k and 32 - k, on Metal2 |
| VBN | input | tail mirror gate, on Metal1 |
| OUTP, OUTN | output | differential output, on Metal3 |
| VDDA | supply | load supply, on Metal2 |
| VSS | supply | guard rings, tails and substrate, on Metal1 |

### Layout

The four npn13G2 devices stand in one row with shared substrate ties, inside one ptap guard ring. The loads lie above them in a second ring and the two tails sit side by side below in a third, and Metal1 straps join the three rings. Collectors rise on Metal2 to two Metal3 buses, the bases drop on Metal2 to their pins under the npn ring, and each pair's emitters run on Metal3 to its tail drain. The layout is written by `python -m annulus.cells flash5_preamp` and measures 1056 um2.

### Results

The figures below come from `signoff run signoff/flash5.toml` at commit 89f7bed, on the extracted netlist with parasitics = "rc". The bench benches/preamp.sp feeds the tails from an ideal 35 uA reference into a diode-connected copy of the tail device, holds the input at the threshold of comparator 31 (375 mV, common mode 1.33 V) and reads the differential gain at 1 kHz.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 4.13 | 3.35 | 2.67 |
| ss | 4.39 | 3.57 | 2.85 |
| ff | 3.84 | 3.11 | 2.47 |

The project's stretch row preamp_gain asks for at least 3.0 V/V and is missed at 125 C in all three corners. The tail current is constant over temperature here, so gm falls as 1/T. The slice study takes this up with its bias.

The gain at tt, 27 C was compared with the hand value gm x RL by the test test_gain_at_threshold_matches_gm_times_rl on the schematic netlist. Both pairs draw 76.0 uA in all, so each device carries 19.0 uA and gm = 19.0 uA / 25.87 mV = 0.735 mS. With RL = 4981 ohm the hand value is 3.66 V/V, and ngspice gives 3.43 V/V, 6 % lower, as base and emitter resistance would make it.

## Slice

Each of the 31 slices takes the preamp core and adds what a decision at 500 MHz needs.

| Stage | Devices | Notes |
|---|---|---|
| preamp | Q1 to Q4, R1, R2 | the core above, rppd loads of 4981 ohm to VDDA |
| tails | M1, M2 with cascodes M3, M4 | copies of the reference on VBN, cascode gate VBC |
| trim | MU0 to MU5, MP0 to MP4, MN0 to MN5 | 32 units of l = 2 um on VBT, binary groups steered by sg13_hv_nmos switches into OUTP or OUTN |
| emitter trickles | M12 to M15 | two diode-connected sg13_hv_nmos in series from each of EA and EB to VSS, which hold the emitters down in power-down |
| followers | Q5, Q11, Q16 and Q6, Q12, Q17 with sinks M5, M6 and trickles M7 with M29, M8 with M30 | three npn13G2 a side, and each trickle two diode-connected sg13_hv_nmos in series that keep current flowing when VBN is off |
| second stage | M9 to M11, R3, R4 | a wide pair at l = 0.2 um into rppd loads of about 3.1 kOhm to VDD, which hold the latch input a fixed drop below VDD |
| latch and hold | flash5_decision | StrongARM deciding on CLK rising, with a hold latch that drives the output lanes, see Choice below |

The trim unit mirrors its own bias line VBT rather than VBN. The unit devices are long (l = 2 um) and the tail devices short (l = 0.5 um), and a common gate would let their ratio drift with temperature. The units were 6 um long until the slice redraw, which shortened them to fit the block plan, and the trim step over temperature in After the redraw below shows that the step still tracks the offset. With eight units in their own diode on VBT, fed from the bias block in proportion to the tail reference, the ratio holds and the input-referred step scales with VT as the npn offset does. The trim code counts units steered into OUTP, and code 16 balances the loads because a fixed unit always flows into OUTN.

### Slice ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | input | analog input pair |
| VTP, VTN | input | ladder taps k and 32 - k |
| CLK | input | 500 MHz clock, decision on the rising edge |
| T0 to T4, TB0 to TB4 | input | trim word and its complement, from flash5_trimreg |
| VBN, VBC, VBT | input | tail mirror gate, tail cascode gate and trim unit gate, from the bias block as in Bias references below |
| Q, QB | output | held decision, Q high above threshold |
| VDDA, VDD, VSS | supply | |

#### Bias references

The offset and decision benches make each bias line from an ideal current, constant over temperature, into a diode-connected sg13_lv_nmos reference. The slice's decision-time, offset and trim figures in this datasheet hold for these references, and the bias block must reproduce them.

| Line | Current | Reference device |
|---|---|---|
| VBN | 30 uA | w = 4 um, l = 0.5 um, ng = 2 |
| VBC | 30 uA | w = 0.5 um, l = 0.5 um |
| VBT | 3.2 uA | w = 2.8 um, l = 2 um, ng = 8, eight trim units |

VBC sets the drain voltage of the tails M1 and M2, so a cascode bias made another way, such as a diode-connected copy of M3, would leave the tails less headroom than the benches give them. The trim step and range scale with the current into VBT.

### Input common mode

The ladder, the slice and the CTLE ahead of flash5 share one input common mode, 1.33 V. The ladder runs from VRN at 1.13 V to VRP at 1.53 V, its midpoint VCMO sits at 1.33 V, and full scale is 0.2 V either side of it on each input. Three limits close in on this choice, each at its own worst corner.

| Limit | Worst point | Hand figure at 1.40 V | Hand figure at 1.33 V | Simulated at 1.33 V | Simulated at 1.40 V |
|---|---|---|---|---|---|
| CTLE output rise above the common mode, at least 0.20 V | ss, VDDA 1.57 V | 0.17 V | 0.24 V | 0.240 V | 0.170 V |
| base-collector forward bias of an input device, at most 0.4 V | ss, 125 C | 0.44 V | 0.37 V | 0.366 V | 0.440 V |
| emitter of pair A above VSS, lowest tap | ss, -40 C | 0.37 V | 0.30 V | 0.320 V | 0.390 V |

The CTLE has resistor loads to VDDA, so its output can rise at most to VDDA, and at ss VDDA is 1.57 V. The hand figure is VDDA less the common mode. A resistor-loaded npn13G2 pair held at 1.33 V and 1.40 V at ss, 125 C reaches the same figures.

The base-collector figure is taken for comparator 1, whose input device sees the top of full scale, 1.53 V, plus a common-mode error of 25 mV, with trim code 0 so that all units flow into the on-side load. At ss, 125 C that load, about 5.59 kOhm with its temperature coefficient, carries about 68 uA, which is 28.0 uA from each tail, 11.1 uA from the trim units and 0.8 uA from the single emitter trickle of that study. OUTN then sits at 1.57 V less 0.380 V, 1.189 V, and the base at 1.555 V is 0.366 V forward of it. The simulation gives 0.366 V.

The tail keeps the lower pair's emitter above its cascode stack. For comparator 1 at its threshold the bases of pair A sit at tap 1, 0.19 V below the common mode, and 25 mV lower with the common-mode error. The hand figure takes them 0.2 V and 25 mV below the common mode, 1.105 V at 1.33 V, and VBE as 0.80 V at the 24 uA that each tail carries at ss, -40 C with the bench's bias stand-in. The tail M1 then sits at 0.149 V and the cascode M3 needs 0.131 V of saturation voltage, so the emitter must stay above about 0.28 V. It does so with 40 mV to spare at 1.33 V, and at 1.30 V the emitter would fall to 0.290 V. M1 carries 23.73 uA against 23.85 uA at 1.40 V, 0.5 % less, so the lower common mode costs the tail nothing that the decision bench can see.

A lower common mode raises the collector-emitter voltage of the input devices. At ff, -40 C with the input at the bottom of full scale and code 0 the largest VCE is 1.254 V at 1.33 V against 1.183 V at 1.40 V, still well under the 1.5 V of vce_static.

These points were run in study decks outside the repository, one ngspice operating point each on the slice schematic at commit 3c250ab and on the resistor-loaded pair, and they are not kept as tests. The offset and decision benches now run at 1.33 V, with the taps of comparator 1 at 1.5175 V and 1.1425 V, and both print vbc_max_v, the largest base-collector forward voltage of any npn13G2 in the slice. The offset bench prints it after the trim search as well. The project's stretch rows vbc_max and vbc_max_trimmed hold it under 0.4 V, and After the redraw below gives the figures. The bench's figure stays below the hand figure of the table, because the bench holds the common mode at 1.33 V with no error. In the decision bench the figure includes a spike of about 23 mV that the 10 ps input step couples onto OUTP, so it reads 0.181 V at tt, 27 C where operating points at the two ends of the step give 0.170 V. tests/test_decision.py checks that the reading takes the largest of the six devices in either order and agrees with those operating points once the steps are slowed to 1 ns, and tests/test_offset.py that the offset bench's reading after the trim search matches an operating point within 2 mV.

The CTLE's own pending row still names the 1.40 V of the first plan. Its tran bench will read its swing against the 1.33 V chosen here.

### Trim register

flash5_trimreg is a chain of five flash5_dff master-slave flip-flops on TCLK. You shift the word in most significant bit first, so after five rising TCLK edges the first bit sits on T4. TDOUT repeats T4 through one inverter and feeds TDIN of the next slice.

| Port | Direction | Description |
|---|---|---|
| TCLK, TDIN | input | serial clock and data, VDD levels |
| TDOUT | output | end of this slice's chain |
| T0 to T4, TB0 to TB4 | output | trim word to the slice |
| VDD, VSS | supply | |

### Trim word

The trim word was chosen from the raw offset at 125 C. The step and range below are for 3.2 uA into VBT. The figures come from `signoff run signoff/flash5.toml` at commit 51d72cd, 20 mismatch samples at each point.

| Quantity | -40 C | 27 C | 125 C |
|---|---|---|---|
| raw offset sigma, worst corner | 4.96 mV | 6.44 mV | 8.68 mV |
| trim step at tt, median of the samples | 1.37 mV | 1.70 mV | 2.19 mV |
| trim range, 16 steps either way | 22 mV | 27 mV | 35 mV |
| residual sigma after trim, worst corner | 0.40 mV | 0.59 mV | 0.68 mV |

At 125 C the range covers 4.0 sigma of the raw offset, and the residual stays below 1.0 mV at all nine points. The row offset_sigma is met on the schematic.

The offset bench works at the outer threshold, k = 31. It sweeps the input across its bracket with the clock held low, bisects the sweep for the sign change of the latch input difference and interpolates between the two points it is left with, so the threshold is found to well under 0.1 mV. A bracket that does not hold the sign change stops the run with an error. It does this once at mid code for offset_raw_mv, searches the trim code most significant bit first at the ideal threshold, and sweeps again for offset_mv. A sweep is used rather than separate operating points because separate operating points failed to converge for some mismatch samples at -40 C and 125 C.

The bench reads the latch input, so the latch's own offset is not in these figures. It has been measured on the latch alone, in Latch offset below, and not yet in the slice. You should read the residual with that in mind. The gain from the input to the latch input, which the offset bench prints as front_gain, is only 1.85 at tt, 27 C and 1.28 at 125 C at nominal models, so every millivolt of latch offset counts almost a millivolt at the input. A trim search by decisions would take it out, as long as the range still covers the sum.

### After the redraw

The redraw shortened the trim units, moved the common mode and added the emitter trickles, so each slice row was run again on the schematic at the nine points. The figures below come from `signoff run signoff/flash5.toml` at commit 51d72cd, on the slice schematic, 20 mismatch samples at each point for the offset rows. The trim step is the median over the samples of trim_step_mv, the move of the threshold to the next code after the search, for 3.2 uA into VBT.

| Corner | Temperature | offset_sigma | offset_raw_sigma | trim step | decision_time | islice_ua | vbc_max_v |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.40 mV | 4.96 mV | 1.37 mV | 228.3 ps | 134.0 uA | 0.161 V |
| tt | 27 C | 0.59 mV | 6.43 mV | 1.70 mV | 235.9 ps | 141.1 uA | 0.181 V |
| tt | 125 C | 0.53 mV | 8.66 mV | 2.19 mV | 252.0 ps | 152.4 uA | 0.212 V |
| ss | -40 C | 0.34 mV | 4.96 mV | 1.27 mV | 344.7 ps | 122.6 uA | 0.265 V |
| ss | 27 C | 0.45 mV | 6.44 mV | 1.60 mV | 353.1 ps | 129.8 uA | 0.285 V |
| ss | 125 C | 0.68 mV | 8.68 mV | 2.03 mV | 377.4 ps | 140.0 uA | 0.317 V |
| ff | -40 C | 0.35 mV | 4.96 mV | 1.47 mV | 160.2 ps | 147.0 uA | 0.062 V |
| ff | 27 C | 0.59 mV | 6.43 mV | 1.77 mV | 165.1 ps | 155.1 uA | 0.079 V |
| ff | 125 C | 0.64 mV | 8.66 mV | 2.27 mV | 175.3 ps | 166.2 uA | 0.105 V |

offset_sigma holds its 2 mV with at least 1.3 mV to spare and decision_time its 400 ps with 22.6 ps to spare at ss, 125 C, so no saving of the redraw costs a row of the slice. The trim step grows by a factor of 1.60 from -40 C to 125 C at tt and the raw offset by 1.75, so the range of 16 steps either way covers 4.4 sigma of the raw offset at -40 C and 4.0 sigma at 125 C. vbc_max_v stays at most 0.317 V, and 0.322 V after the trim search, in the rows vbc_max and vbc_max_trimmed. slice_current is still missed at tt, 125 C and at the three ff points, by up to 22.2 uA at ff, 125 C.

### Untrimmed offset against the hand value

The four input devices alone give sigma = 2 x VT x 0.1, which is 5.17 mV at 27 C and 6.86 mV at 125 C. The test test_raw_offset_sigma_matches_the_input_devices compares this with the offset bench over 20 samples at tt. It reads 6.38 mV at 27 C and 8.61 mV at 125 C, 23 % and 25 % over, so both cases miss their 20 % and are listed in signoff/pending. The rest comes from the followers and the MOS stages, which reach the input through a small gain, as the shares below show.

### Offset shares

`make study-shares` runs the offset bench with the mismatch of one device class at a time, 20 samples at tt, and writes build/study/shares_27.json and shares_125.json.

| Mismatched class | 27 C | 125 C |
|---|---|---|
| npn13G2, input pairs and followers | 5.52 mV | 7.62 mV |
| rppd, preamp and second-stage loads | 0.60 mV | 0.89 mV |
| MOS, tails, trim, sinks and second stage | 2.29 mV | 2.81 mV |
| all together | 6.38 mV | 8.61 mV |

The input pairs alone account for 5.17 and 6.86 mV of the npn13G2 share by the hand formula, which leaves about 1.9 and 3.3 mV to the followers, whose VBE mismatch of VT x 0.1 each reaches the input through the preamp gain. The latch is not in these figures.

### Latch offset

The bench benches/latch_offset.sp measures flash5_latch alone from its own decisions. A clock leaf of two sg13_lv inverters drives CLK from an ideal 500 MHz pulse. The first inverter is n 0.5 um and p 1.0 um, the second n 1.0 um and p 2.0 um with two fingers for the p, all 0.13 um long, as in the latch bench. Until commit 926b350 the n of the second inverter had two fingers here. Both inputs sit around a common mode of VDD - 50 mV, near the 1.150 V that the second stage gives at tt, 27 C.

The bench bisects INP - INN over +-120 mV in 14 steps, which resolves 15 uV. Each step is one transient of three rising edges. The first two edges take +120 mV and then -120 mV and must decide that way, or the run stops with an error and prints no offset_mv. The third edge takes the trial input and is judged by Q against QB at the end of its high phase. offset_mv is the input difference at which the decision turns, so a positive figure means that INP must stand above INN. A fixed voltage in series with INP moves it by that voltage with the opposite sign, within 0.1 mV, in test_series_voltage_moves_the_offset_by_itself.

The judged edge always follows a low decision, because the latch remembers its last decision a little. On the nominal latch at tt, 27 C the reading is +0.022 mV after a low decision and -0.022 mV after a high one, in test_memory_of_the_last_decision_is_small, so the memory shifts every sample alike and leaves the sigma alone.

The latch figures come from `signoff sim signoff/flash5.toml latch_offset --schematic --corner tt --at temp=27 --samples 20` and the same at temp=125, and the front gain from `signoff sim signoff/flash5.toml offset --schematic --corner tt --samples 0` at the same two temperatures, all at commit 5763c02.

| Quantity | 27 C | 125 C |
|---|---|---|
| latch offset mean, 20 samples at tt | -1.1 mV | -2.2 mV |
| latch offset sigma, 20 samples at tt | 28.4 mV | 31.7 mV |
| front gain at tt, nominal models | 1.85 | 1.28 |
| latch offset sigma referred to the slice input | 15.4 mV | 24.7 mV |

The project's stretch row latch_offset_sigma allows 5.8 mV, the VGS sigma of the two input devices alone, and the latch misses it by a factor of five. At the slice input the latch alone gives 8 and 12 times the 2 mV of offset_sigma. Together with the raw slice offset of 6.38 and 8.61 mV at tt, a slice would spread by about 16.7 mV at 27 C and 26.2 mV at 125 C before trim. The trim range of 27 and 33 mV either way then covers 1.6 and 1.3 sigma, so about one slice in ten at 27 C and one in five at 125 C could not be trimmed once the trim search runs by decisions, as offset_sigma asks. For the range to cover 3 sigma at 125 C with the raw offset of the Trim word table, the latch may give at most 6.7 mV at the slice input, which is 8.6 mV at the latch input.

Edited copies of the 20 sample decks of the 27 C run, each leaving the mismatch on one group of latch devices only (mm_ok=0 on the others and on the clock leaf), show where the offset comes from. These copies and their script are not kept in the repository.

| Mismatched devices | Sigma at 27 C |
|---|---|
| cross-coupled nmos M4, M5 | 23.1 mV |
| S and R inverters and pull-ups M6, M7, M18 to M21 | 11.4 mV |
| input pair M2, M3 | 6.2 mV |
| precharge M14 to M17 | 0.5 mV |
| hold latch, tail | under 0.1 mV |
| all together | 28.4 mV |

These figures are of the latch before its precharge devices were widened at commit 96cb2ff. In the `signoff run` of that commit the extracted latch spreads by 16.8 mV at 27 C and 18.7 mV at 125 C. The old cell, run through the same bench on its schematic from a scratch configuration outside git that points signoff at its netlist, spreads by 17.3 mV, so it was far above the 5.8 mV of its input pair as well. M4 and M5 at l = 0.2 um, as the old cell drew them, give 22.4 mV, and with the tail cut to 2.4 um 19.9 mV, but then tq1_ps at ss, 125 C rises from 351 ps to 421 ps.

The input pair comes within 7 % of the 5.8 mV of the row, and the cross-coupled pair and the S and R stages give the rest. The kit draws the length of every sg13_lv device with 2 nm sigma and its width with 4 nm sigma whatever its size, and scales only the threshold shift with area, as sg13g2_moslv_mismatch.lib and sg13g2_moslv_mod_mismatch.lib show.

### Decision bench

The decision bench, benches/decision.sp, drives the slice as the block will and finds its threshold from the slice's own clocked decisions. It runs one transient of 22 cycles at 500 MHz.

| Cycles | Input | What happens |
|---|---|---|
| 0 | ideal threshold, 375 mV | warm-up at mid code 16 |
| 1 to 5 | ideal threshold | trim search, most significant bit first, a high decision keeps the bit |
| 6 to 15 | trial of the input search | threshold search from 51.2 mV down to 0.1 mV, a low decision keeps the bit |
| 16, 17 | low end of full scale, -400 mV | the slice decides low |
| 18 | threshold + 1 mV, stepped 500 ps before the edge | upward decision, timed |
| 19, 20 | high end of full scale, +400 mV | the slice decides high |
| 21 | threshold - 1 mV, stepped 500 ps before the edge | downward decision, timed |

Each search trial starts 550 ps before its edge. A sample-and-hold reads Q against QB 1.35 ns after the edge and keeps the bit, and the trial of the next cycle follows from the bits kept so far. The threshold is the input search's result plus half its last step. Every device of the slice, the latch included, is therefore inside the threshold that the timed steps are taken from. The run stops with an error when a search bit is read between the two decisions, or when all ten input bits agree, which means that the threshold lies outside the search range of +-51.2 mV. It also stops when the threshold contradicts the trim search. With a code inside the range the slice decided high at the ideal threshold with that code and low with the next, so the threshold must lie at most 0.1 mV above the ideal one and less than a step, taken as 3 mV, below it. A threshold outside that window means that the slice's decisions depend on their history.

The bench uses the trim code that its own search finds. Without mismatch that is mid code 16 at all nine points on the schematic, since the nominal slice sits within one trim step of the ideal threshold. With trim_search = 0 the bench holds the code trim_hold instead, 16 unless you set it, which is how the study below measures untrimmed thresholds.

The slice sees its real loads. An ideal 500 MHz clock drives the slice CLK pin through a clock leaf of two sg13_lv inverters, sized as in the latch bench, on a supply of its own. Q and QB each drive the longest output lane of the block plan, 480 um of Metal5, 0.2 um wide at a 1.25 um pitch, with half its length over Metal4. By the kit's nominal extraction values that is 77.6 fF and 211 ohm, which the bench splits into four sections and ends in three sg13_lv gate inputs of the encoder's least size (n 0.5 um, p 1.0 um).

VINP and VINN come from ideal sources, so tdec_ps holds for an input that has settled at the slice pins before the edge. The driver of the block's input must therefore settle a step at the pins of all 31 slices within the 500 ps that the bench allows before the edge.

| Figure | Meaning |
|---|---|
| tdec_ps | slower of the two timed decisions, CLK pin through VDD/2 to Q through VDD/2 at the slice's end of its lane, a wrong or missing decision counting 2000 ps |
| threshold_mv, trim_code | threshold and trim code that the search found |
| vcm_latch_v | latch input common mode with the clock low, just before the last search edge |
| islice_ua | mean current of VDDA, VDD and the leaf's supply over the six timed cycles, the slice charging its lanes |
| clk_load_ff | charge into the CLK pin on the last rising edge, over VDD |
| vbc_max_v | largest base-collector forward voltage of any npn13G2 of the preamp and followers over the whole run |

tests/test_decision.py checks the search against a second simulation and against hand values. On the schematic at tt, 27 C the threshold by decisions agrees with the DC zero of LP - LN with the clock held low, 374.75 mV both. A fixed 5 mV in series with the latch input INP moves the threshold by -1.10 mV against -5 mV over the front gain of 4.95, -1.01 mV, 9 % apart. The leaf draws 21.46 uA into the slice and 21.48 uA into a plain capacitor of the measured clock load. The lane in the deck matches the hand figure from the kit's Metal5 values within 1 %. Taps spread to move the threshold by 8 mV either way make the trim search land below and above mid code and bring the threshold back within one step. A threshold 52 mV off fails and one 50 mV off is found.

The search keeps the last trial that still decides high, so after it the threshold lies up to one trim step below the ideal one. Over the 20 samples of the code drift study below this leaves a mean of -0.82 mV at 27 C, which the sigma of offset_sigma does not see.

On the schematic the bench takes about 7 CPU seconds at tt, 27 C. On the extracted netlist of the slice as laid out before this study, at ss, -40 C, it takes 121 CPU seconds, 94 of them in the sparse factorisation of the wiring network. ngspice's KLU solver, which would cut that, stops on the npn13G2 with a time step too small, on the schematic as well. The goal of 10 CPU seconds a sample on the extracted slice is not met, and issue 11, which runs the offset row by decisions, takes it up.

### Decision path study

The extracted slice did not decide at 1 mV, and on the schematic the drawn latch needs 865 ps at ss, -40 C once Q drives its lane. Four candidates were drawn as netlists under benches/study and run on the decision bench through signoff/decision_path.toml. Each candidate keeps the preamp core, the tails, the trim and the emitter trickles.

| Candidate | Decision path |
|---|---|
| drawn | followers with 1 um sinks, second stage of 4 um devices at 30 uA into 3.4 kOhm, flash5_latch |
| a | the drawn front end and a StrongARM resized for the lane, with feedback inverters SF and RF beside the core so that S and R can be strong, its core nets SB, RB, DP and DN routed locally |
| b | two followers a side with 1.5 um sinks, a second stage of 6 um devices at about 40 uA into 5.2 kOhm, a StrongARM with a stronger tail and hold outputs sized for the lane |
| c | an npn13G2 current-mode latch on the preamp outputs, switched by sg13_lv devices on CLK and CLKB, ahead of a StrongARM with sg13_hv_nmos inputs fired on a delayed clock, which drives the lane from SB and RB |
| d | three followers a side with 3 um sinks, a second stage of 15 um devices at l = 0.2 um, about 78 uA into 3.1 kOhm, and flash5_decision, the StrongARM of a with restore devices |

The figures come from `make study-path` at commit 5798ae3 on the candidate netlists of that commit, at 1 mV past the threshold found by decisions with the lane and the leaf. The wired figures use each candidate's lumped model of the extraction, benches/study/slice_NAME_wired.spice, which puts the routing that the candidate would be drawn with on each net of the decision path as a capacitor to VSS, 2.5 to 5 fF on local nets. The offset is the sigma of threshold_mv over 20 samples at tt with the trim held at mid code, on slice_NAME_path.spice, which leaves mismatch on the decision path alone. The areas are estimates from the device footprints at the drawn slice's density, and the clock load is at ff, 125 C.

| Candidate | ss, -40 C | ss, 125 C | wired, ss, -40 C | wired, ss, 125 C | islice_ua at ff, 125 C | clk_load_ff | offset at 27 C | offset at 125 C | area |
|---|---|---|---|---|---|---|---|---|---|
| drawn | 865.5 ps | 922.8 ps | | | 211.7 uA | 15.2 fF | 10.70 mV | 17.24 mV | 1,230 um2 |
| a | 380.0 ps | 415.3 ps | 461.8 ps | 521.5 ps | 262.9 uA | 22.6 fF | 6.95 mV | 11.58 mV | 1,800 um2 |
| b | 385.8 ps | 417.3 ps | 475.8 ps | wrong | 245.6 uA | 17.0 fF | 3.99 mV | 5.92 mV | 1,610 um2 |
| c | 536.8 ps | 737.5 ps | wrong | wrong | 193.7 uA | 3.4 fF | 2.02 mV | 4.40 mV | 1,360 um2 |
| d | 357.9 ps | 376.9 ps | 444.7 ps | wrong | 348.1 uA | 26.3 fF | 3.06 mV | 4.15 mV | 2,060 um2 |

A wrong entry means that the upward decision after the step from the low end of full scale came out wrong. c's clock load is only its CLK pin, because its CMOS latch hangs on internal clock phases whose current counts on VDD.

Three things set these figures.

- Driving the lane costs the drawn hold latch almost 500 ps at ss, -40 C. A hold-latch output stage sized for the lane, p 9.6 um and n 3 um in a and d, brings the drawn front end to about 380 ps, and a separate lane-driver inverter was slower.
- At ss, 125 C the front end is the limit. After the full-scale step it has recovered to only 1.1 to 1.7 mV at the latch input by the edge in a and b, so their latches start from almost nothing. d's wide second stage and stronger followers recover faster, and d is the only candidate under 400 ps at all nine points.
- The latch's own offset reaches the input through the front gain. d's gain to LP - LN is 4.95 at tt, 27 C against 1.83 for the drawn slice, and its decision path gives 4.15 mV sigma at the slice input at 125 C.

c's current-mode latch regenerates fast, but its delayed CMOS latch and its 3 kOhm loads made it the slowest candidate after the lane, and its track phase lags the full-scale step, so it decides wrong on its wired netlist. It has the smallest offset and current, so it is the candidate to take up again if d cannot be laid out within 400 ps.

The study's working notes, attempts and scripts stay under build/study and are not kept in the repository. Each candidate went through 12 to 30 sizings, and the attempts that matter are in the reasons above.

### Choice

The slice schematic takes candidate d. It is the only candidate that decides within 400 ps at all nine points on the schematic with the lane, it keeps 23 ps of margin at ss, 125 C, and its decision path keeps 4.15 mV sigma at the slice input at 125 C, inside the 5.0 mV that lets the present trim range cover 3.5 sigma of the whole untrimmed offset. It does not stick near balance at ff or tt, 125 C, in the study's bisections and scans on the schematic and the wired netlist, where the drawn latch leaves Q and QB near mid-rail for latch inputs of +30 to +75 uV at ff, 125 C.

| Stage | Devices | Size |
|---|---|---|
| followers | Q5, Q11, Q16 on OUTP, Q6, Q12, Q17 on OUTN | npn13G2, three in parallel a side |
| follower sinks | M5, M6 | sg13_lv_nmos w = 3 um, l = 0.5 um, ng = 2 |
| follower trickles | M7 with M29, M8 with M30 | two diode-connected sg13_hv_nmos w = 0.3 um, l = 2 um in series a side |
| second stage | M9, M10 | sg13_lv_nmos w = 15 um, l = 0.2 um, ng = 8 |
| second-stage tail | M11 | sg13_lv_nmos w = 10.42 um, l = 0.5 um, ng = 4, 2.6 times the 30 uA reference |
| second-stage loads | R3, R4 | rppd w = 0.5 um, l = 6 um, about 3.1 kOhm to VDD |
| decision latch | flash5_decision | StrongARM with tail 11.69 um, input pair 10.5 um, cross-coupled pair 3.26 um, S and R inverters p 2.19 um, feedback inverters SF and RF, restore devices M45 and M46, and a hold latch whose outputs, p 9.6 um and n 3 um, drive the lanes |

The restore devices M45 and M46 pull the losing core node back to VDD once the winning side has set SZ or RZ. On this front end the S and R inverters of a trip near 0.92 V at ff, 125 C, above the 0.7 V where SB and RB stall together near balance, so without them both S and R rise.

One fresh reviewer read the change before it landed and ran decks of its own (Design review findings, Review of the decision-path choice). Its findings qualify the choice. The schematic margin of d is the preamp's recovery from the full-scale step, and it goes with the first femtofarads on OUTP and OUTN: 1 fF more on each gives 387.7 ps at ss, 125 C, 2 fF 408.3 ps and 3 fF 592.6 ps. With the same front-end wiring every candidate fails at ss, 125 C, so d leads only on the schematic. At the crossing of ff MOS devices with wcs resistors, capacitors and npn13G2 at 125 C, which the nine points do not hold, d's upward decision comes out wrong on its schematic, because a fast latch fires while LP - LN is still -2.0 mV.

d leaves these things unmet, and each is printed where it belongs.

- Its wired netlist decides wrong after the step at ss, 125 C and takes 444.7 ps at ss, -40 C. 3 fF on OUTP and OUTN alone gives 592.6 ps at ss, 125 C in the study's runs, and the extracted drawn slice carries 19.1 and 27.3 fF there, so the layout must keep the preamp outputs short. A clamp of the preamp output swing recovered the wired case to 394.6 ps with a real sg13_hv_pmos clamp and to 379.7 ps with an ideal one, and cost 8 ps on the schematic. Issue 20 lays the path out and takes the clamp up.
- The slice and its leaf draw 348.1 uA at ff, 125 C against the 158 uA of slice_current, and 31 such comparators alone would draw 10.8 mA against the 6 mA of supply_current. The section Current gives the shares.
- Its area estimate of 2,060 um2 is over the 1,280 um2 share of the slice. At the slice's width the comparator pitch grows to about 44 um and the block to about 99,900 um2, against the 80,000 um2 of the area row.
- It decides wrong at the ff MOS and wcs crossing at 125 C, which the crossings issue must hold.
- tail_mirror_halved fails decision_time by about 2 ps at ss, 125 C only, so any mend of the recovery will hide the fault.

The schematic is xschem/flash5_slice.sch with the new cell xschem/flash5_decision.sch, and it netlists to benches/study/slice_d.spice device for device. flash5_latch and its benches stay as they are, since the cell is laid out and signed off. The slice layout predates the choice, so tests/test_cell_slice.py fails its gate and npn counts, which signoff/pending lists.

The decision bench gives these figures on the schematic of this choice, from `signoff run signoff/flash5.toml` on the sources of commit 5798ae3.

| Corner | Temperature | tdec_ps | islice_ua | vcm_latch_v | clk_load_ff | vbc_max_v |
|---|---|---|---|---|---|---|
| tt | -40 C | 224.5 | 291.1 | 1.085 | 24.3 | 0.192 |
| tt | 27 C | 229.0 | 291.4 | 1.076 | 24.2 | 0.202 |
| tt | 125 C | 242.6 | 317.0 | 1.065 | 24.3 | 0.222 |
| ss | -40 C | 357.9 | 262.5 | 0.971 | 22.2 | 0.287 |
| ss | 27 C | 361.9 | 273.9 | 0.958 | 22.2 | 0.298 |
| ss | 125 C | 376.9 | 289.2 | 0.943 | 22.3 | 0.318 |
| ff | -40 C | 149.6 | 320.9 | 1.205 | 26.4 | 0.098 |
| ff | 27 C | 152.3 | 320.0 | 1.198 | 26.3 | 0.107 |
| ff | 125 C | 162.0 | 348.1 | 1.189 | 26.3 | 0.123 |

The same run meets offset_sigma on the schematic with 0.63 mV at most, through the offset bench, which still reads the latch input with the clock held low. offset_raw_sigma reads 4.86 to 8.52 mV.

### Timing at ss, -40 C

The encoder must take the decision and register it before the next rising edge. At ss, -40 C and 1.08 V the path adds up as follows.

| Part | Time | Source |
|---|---|---|
| clock leaf, ideal edge to the slice CLK pin | 114 ps | decision bench, d at ss, -40 C |
| decision with the lane | 358 ps | decision bench, d at ss, -40 C |
| encoder, 11 to 13 stages at fan-out 4 | 1,397 to 1,651 ps | 127 ps a stage for the encoder's least inverter, n 0.5 um and p 1.0 um, from a study deck of the review outside the repository |
| setup of flash5_dff | 60 ps | a study deck outside the repository, which captured a falling D 60 ps before the edge and lost it 20 ps before |
| skew between the leaf and the encoder's clock | 50 ps | allowance, not measured |
| total | 1,979 to 2,233 ps | against 2,000 ps |

The encoder is not drawn yet, so its line is the stage count of finding 20 of the design review. Only about 11 stages of its least gates fit, and the review puts the room at about 10.5 once the wired decision and the coupling between the Q and QB lanes are counted (finding 6.5). A chain of inverters four times larger gave 107 ps a stage in a study deck outside the repository, so wider encoder gates win back part of it. An encoder that needs more stages must register its Gray bits first and convert after the flip-flops, which adds a cycle of loop delay that the NTF model must carry.

### One trim code over temperature

A part loads its trim codes once, so the code found at one temperature must hold at the others. benches/code_drift.py searches the code of each of 20 mismatch samples at tt, 27 C with the decision bench, then holds that code at -40 C and 125 C on the same samples, and searches again there for comparison. It stops when the held code does not reproduce the searched threshold at 27 C within 0.2 mV. The figures come from `make study-drift` on the schematic of commit 5798ae3.

| Temperature | Residual sigma, code held from 27 C | Residual sigma, code searched there | Largest held residual |
|---|---|---|---|
| -40 C | 0.46 mV | 0.38 mV | 1.75 mV |
| 27 C | | 0.49 mV | |
| 125 C | 1.38 mV | 0.67 mV | 4.35 mV |

The codes spread from 10 to 20. Held from 27 C, the residual grows to 1.38 mV sigma at 125 C. That is inside the 2 mV of offset_sigma, but over the 1.0 mV that the offset budget of the architecture allows the residual, and twice that of a fresh search. The decision path's share of the offset does not scale with VT as the trim step does, as finding 18 of the design review works out, and d's front gain divides that share without removing it.

The calibration rule of flash5 is therefore a foreground calibration at start-up, at the operating temperature, repeated whenever the die temperature has moved by more than 50 C since the last one. Only two steps were measured, 67 C down and 98 C up. Taken sample by sample as the held residual less the residual at 27 C, the drift of a held code spreads by 0.41 mV over the first and 1.09 mV over the second. A straight line between the residual at 27 C, 0.49 mV, and the held one at 125 C, 1.38 mV, gives about 0.94 mV for a rise of 50 C. That step is an estimate and was not run, and the drift was measured at tt only (finding 6.7 of the design review). The drift follows the code, by about -0.25 mV for each code away from mid code at 125 C, so the trim step grows faster with temperature than the offset that it cancels.

### Latch input common mode

The second stage sets the latch input at VDD less half its tail current times R3. The decision bench prints it as vcm_latch_v, and the section Choice gives it at the nine points, from 0.943 V at ss, 125 C to 1.205 V at ff, -40 C. The window follows VDD and not VDDA.

Before the study, with the drawn second stage and flash5_latch, `make study-crossings` ran the decision bench with both supplies at their minimum and with the two supplies opposed, and the slice decided correctly at all four points. Those runs predate the lane load and the search by decisions, and the crossings have not been run again for the chosen path.

### Halved tail mirror

`make study-halved` applies tests/faults/tail_mirror_halved.patch to a copy, which halves M1 and M2, and runs the decision bench at the nine points. The figures below come from the drawn slice before the decision path study, with 5 fF on Q and the threshold found with the clock held low, and the fault's study on the chosen path belongs to the slice faults issue.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 356 ps | 360 ps | 380 ps |
| ss | 684 ps | 641 ps | 612 ps |
| ff | 229 ps | 241 ps | 270 ps |

Halving the tails costs 5 to 44 ps. No point where the design as drawn meets 400 ps is pushed past it, so this stimulus does not make the halved tail fail decision_time. Half the tail current halves the gain of the preamp and its full-scale swing together, so the recovery time in time constants stays the same, and the latch, which sets the decision time, sees its input a little later.

### Current

Each comparator's share is its slice and its clock leaf together, with the charge of its two lanes, at most 158 uA at ff, 125 C, the project's row slice_current. The clock tree's share falls to its trunk, 0.15 mA. The chosen path draws 348.1 uA there, 126.6 uA from VDDA, 196.3 uA from VDD and 25.2 uA in the leaf, as the decision bench reads them through zero-volt sources in its supply lines. A study copy of the slice with a zero-volt source in the supply of each stage, run outside the repository during the study, splits it as follows.

| Share at ff, 125 C | Per comparator | 31 comparators |
|---|---|---|
| preamp core, tails and trim, VDDA | 71.6 uA | 2.22 mA |
| followers, VDDA | 55.0 uA | 1.71 mA |
| second stage, VDD | 90.2 uA | 2.80 mA |
| latch core, VDD | 60.7 uA | 1.88 mA |
| hold latch and lane drive, VDD, about 18 uA of it the lanes' charge | 45.5 uA | 1.41 mA |
| clock leaf | 25.2 uA | 0.78 mA |
| sum | 348.1 uA | 10.79 mA |

The comparators alone draw 10.8 mA, against the 6 mA of supply_current, which is not measured yet. Before the study the drawn slice drew 166.4 uA at ff, 125 C without its leaf and lanes. The lanes' charge depends on how often Q toggles, here twice in the six timed cycles. The trim register draws only while it shifts, 7.8 uA at TCLK 50 MHz at ff, 125 C, as benches/trimreg.sp prints idd_ua in the ff case of tests/test_trimreg.py.

The speed at ss, 125 C and the current pull against each other in every candidate. The preamp core, the leaf and the lanes alone take about 120 uA at ff, 125 C, which leaves about 38 uA of the share for the followers, the second stage and the latch, where the drawn followers and second stage alone took 55 uA. test_common_mode_and_currents_match_hand_values checks the VDDA figure at tt, 27 C, 114.4 uA against a hand sum of 117.8 uA from the mirror ratios, and the latch input common mode, 1.076 V against 1.074 V.

### Power-down of the preamp

While PD is high the bias block pulls VBN, VBC and VBT to VSS, so the tails, the trim units and the follower sinks stop. The inputs may then sit anywhere up to VDDA, for instance when a CTLE beside flash5 is powered down too. An input device whose base is at VDDA still passes whatever current its emitter node can sink, and the emitter node EA or EB rises until the npn13G2's VBE matches that current. Held only by the leakage of the off tail stack, EA settles at 1.375 V at ff, 125 C with the inputs at VDDA (1.73 V), on the drain of the sg13_lv cascode M3 whose gate is at 0 V. That is past the 1.35 V that lv_voltage allows any sg13_lv terminal pair, in power-down too.

Each emitter node therefore has a trickle to VSS, two diode-connected sg13_hv_nmos in series (M12 and M14 on EA, M13 and M15 on EB), each w = 1.0 um in two fingers and l = 0.5 um. The npn13G2 passes about 1 nA at 0.27 V of VBE at 125 C and a decade more for each 79 mV, so holding EA under 1.35 V with the base at 1.73 V needs a sink of a few tenths of a microampere near 1.3 V. Two devices in series give about a microampere there, and almost nothing at the 0.3 to 0.8 V where EA sits in normal operation, where each device has less than half of that across it.

The first three rows below come from edited copies of the slice_powerdown deck at ff, 125 C that the `signoff run` of commit 89f7bed left, and the last from a study deck on the slice netlist of commit 53fe142 at the same corner. Both ran outside the repository.

| Trickle on each emitter node | EA at ff, 125 C, inputs at VDDA | VDDA current of the slice in power-down |
|---|---|---|
| none | 1.375 V | 6.80 uA |
| one diode-connected device, w = 0.3 um, l = 2 um | 1.197 V | 13.26 uA |
| two such devices in series | 1.303 V | 7.09 uA |
| two devices of w = 1.0 um, l = 0.5 um in series, as drawn | 1.237 V | 8.92 uA |

ff, 125 C is not the worst point. With VDDA at its maximum of 1.73 V against ss MOS devices and the bcs npn13G2 corner at 125 C, a crossing that the nine signed-off points do not hold, the review of the redraw (Design review findings, finding 5.1) found EA at 1.341 V with the w = 0.3 um, l = 2 um pair, and 1.351 V at three sigma of mismatch. With the devices as drawn the same study deck on the netlist of commit 53fe142 gives 1.300 V, and 20 mismatch samples give a mean of 1.299 V, a sigma of 3.7 mV and a largest of 1.306 V, with the slice drawing 5.0 uA from VDDA. The reviewer found the series pair to move the threshold under a common-mode error no more than no trickle at all, and the decision bench at ff, 125 C gives 175.3 ps and 166.2 uA, against 175.3 ps and 166.1 uA with the w = 0.3 um pair.

sg13_hv_nmos cascodes in place of M3 and M4 were not taken, because at ss, -40 C they need a gate-source voltage of about 0.87 V, which the tail's headroom of the section Input common mode cannot give, and VBC would have to change with them.

The bench benches/slice_powerdown.sp holds the slice with VBN, VBC and VBT at 0 V, the clock stopped and the trim word at mid code, and writes three operating points.

| Operating point | Inputs and taps | VDD |
|---|---|---|
| inputs at VDDA | VDDA | on |
| top of the input range | 1.555 V, full scale plus the common-mode error | on |
| VDDA first | VDDA | 0 V, as while VDDA ramps before VDD |

benches/lv_voltage.py reads every node voltage of the three points against the slice netlist and prints lv_vmax_v, the largest voltage across any terminal pair of any sg13_lv device, gate, drain, source and bulk. The project's stretch row slice_powerdown_lv holds it under 1.35 V at the nine points. In the `signoff run` of commit 51d72cd it reads 1.08 to 1.32 V, VDD across a latch device in every case, so the figure does not show how close EA comes at these points, and the study above gives that. The planted fault emitter_trickle_missing removes M12 to M15 from the schematic, and tests/test_lv_voltage.py must then fail.

The slice's power-down current of about 9 uA at ff, 125 C comes mostly from the follower trickles M7 and M8, which keep the followers drawing from VDDA while VBN is off. 31 slices draw about 0.28 mA there, far over the 10 uA of the stretch row powerdown_leakage. That row has no bench yet, and the bias block's power-down bench will read it.

### Latch

flash5_latch is a StrongARM latch whose regeneration is helped by two skewed inverters, followed by a hold latch that no longer loads the regenerating nodes. The clock comes from the clock tree of the top straight into the tail M1 and the four precharge devices. There is no buffer inside the cell.

| Stage | Devices | Notes |
|---|---|---|
| tail and input pair | M1, M2, M3 | M1 w = 5.0 um, ng = 4, M2 and M3 w = 5.4 um, ng = 6, all l = 0.13 um |
| regeneration | M4, M5 | cross-coupled NMOS from SB and RB to DP and DN |
| precharge | M14 to M17 | SB and RB through 0.6 um, DP and DN through 1.0 um, to VDD while CLK is low |
| feedback | M6, M7, M20, M21, M18, M19 | S and R invert SB and RB with a trip point well above mid-rail. S turns off M18, the pull-up of SB, so the falling side is released early |
| hold latch | M8, M9, M22 to M25, M10 to M13, M26, M27 | SZ and RZ invert S and R. Q is pulled up from SZ and down from R, QB the other way round, and weak keepers hold the result while the core precharges |

The regenerating pair of the old latch stalled near mid-rail at ss, -40 C, 1.08 V. In study decks run during this issue outside the repository, the sg13_lv thresholds at that corner are 0.51 V for the NMOS and 0.53 V for the PMOS at l = 0.13 um, so an inverter pair at 0.54 V has almost no overdrive. Two cross-coupled inverters of that corner, started 5 mV apart at their trip point, take 70 to 150 ps per time constant for any width and for lengths from 0.13 to 1 um. Longer devices lower the thresholds (0.35 V and 0.45 V at l = 0.5 um) but add more capacitance than current. The new latch therefore keeps the PMOS out of the regeneration. The NMOS pair regenerates while SB and RB are still high, and the skewed inverters switch before the common mode reaches mid-rail.

The hold latch of the old cell was driven from SB and RB. Its load on them depended on whether Q had to change, which gave 1 to 3 mV of memory of the last decision at the latch input. A bench whose input alternates at every edge hides such memory, because memory that makes the latch toggle looks like speed. The latch bench therefore uses the pattern ++--.

#### Attempts

Each candidate was run alone at ss, -40 C, VDD 1.08 V and a latch input common mode of 1.03 V, with the clock leaf of the latch bench and the pattern ++--, on schematic netlists without junction areas. These are study decks outside the repository, run during this issue. A wrong figure of 2000 ps means that the candidate made wrong decisions at that input, through memory of the last decision. The current is the mean from VDD at ff, 125 C with 1 mV, including the leaf. The clock load is the charge that the leaf delivers into the CLK pin on one rising edge at tt, 27 C, divided by VDD. The old latch's 2.8 fF is only the input of its own buffer, whose current is in its VDD figure.

| Candidate | 10 mV | 1 mV | VDD current | Clock load | Drawn |
|---|---|---|---|---|---|
| old latch, clock buffer inside | 491 ps | 2000 ps | 55.2 uA | 2.8 fF | 525 um2 |
| old latch, clock from outside | 430 ps | 2000 ps | 48.3 uA | 7.0 fF | no |
| clock from outside, hold latch set from inverters of SB and RB | 381 ps | 2000 ps | 53.9 uA | 7.0 fF | no |
| as the old latch with l = 0.3 um in both cross-coupled pairs | 514 ps | 2000 ps | 52.0 uA | 7.0 fF | no |
| double-tail latch | 776 ps | 2000 ps | 42.9 uA | 5.7 fF | no |
| S and R gating the pull-ups, hold latch still loading SB and RB | 276 ps | 2000 ps | 65.0 uA | 8.6 fF | no |
| drawn design, hold latch set from S and R | 273 ps | 329 ps | 55.8 uA | 10.2 fF | 500 um2 |

Weaker tails and smaller input pairs, tried on the old latch in the same way, were slower at every size.

#### After extraction

The cell is drawn as a mirror image about its axis, net for net. SB and RB run on a pair of track rows and swap rows at the axis, as do Q and QB, so that each net has the same neighbours as its partner. VSS shield rows separate SB and RB from Q. The cell measures 33.06 x 15.655 um (517.55 um2). tests/test_cell_latch.py checks that every layer is its own mirror image.

The first drawing put SB and RB on rows with different neighbours. Its halves differed by 0.16 fF on SB and RB and by 0.76 fF in the coupling of Q onto them, and on its extracted netlist the latch had a fixed offset of -8.5 mV at tt, 27 C, so it decided wrong at 1 mV on every edge. The review of the redraw (Design review findings, finding 4.1) showed that this was an offset and not memory. A study deck outside the repository, with a lumped model of the extracted capacitance, moves the offset by 26 mV for each 1 fF added to RB alone, because the input pair sits 50 mV below VDD and empties DP and DN within about 50 ps, which leaves the input little gain before regeneration.

In the mirrored cell the only unequal pair is at the crossing, where SB takes Metal4 and RB Metal5. RB then carries 0.059 fF more than SB, 11.07 against 11.01 fF in all, and every other mirror pair agrees within 0.001 fF, as tests/capacitance.py reads the netlist of `signoff extract signoff/flash5.toml flash5_latch` at commit d0b6856, before the precharge devices were widened. The nominal offset, from `signoff sim signoff/flash5.toml latch_offset --corner C --at temp=T --samples 0` on the extracted netlist at commit 96cb2ff, is -1.63 mV at tt, 27 C, -1.88 mV at tt, 125 C, +4.33 mV at ss, -40 C and -2.92 mV at ff, 125 C.

The first drawing also left DP and DN up to 39 mV short of VDD at the next edge at ss, 125 C. The precharge devices were therefore widened, M14 and M15 from 0.3 to 0.6 um and M16 and M17 from 0.25 to 1.0 um. M6 and M7 stay at 0.15 um, because with them at 0.3 um `signoff sim signoff/flash5.toml decision --schematic --corner ss --at temp=125` on an uncommitted working copy gave 401.9 ps.

The figures below come from `signoff run signoff/flash5.toml` at commit 96cb2ff, on the extracted latch. latch_reset is met at all nine points and is now a binding row. The clock-to-Q rows are missed everywhere, and at tt, 125 C and ff, 27 C and 125 C the nominal offset turns every 1 mV decision.

| Corner | Temperature | tq10_ps | tq1_ps | reset_mv | kickback_mv | ivdd_ua | clk_load_ff |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 489.5 | 653.7 | 0.2 | 304.0 | 65.6 | 20.1 |
| tt | 27 C | 496.8 | 689.9 | 0.4 | 304.4 | 66.1 | 20.1 |
| tt | 125 C | 526.2 | 2000 | 0.7 | 297.5 | 68.9 | 20.3 |
| ss | -40 C | 775.9 | 972.0 | 1.3 | 202.0 | 57.2 | 19.2 |
| ss | 27 C | 778.1 | 999.9 | 2.3 | 202.8 | 57.6 | 19.3 |
| ss | 125 C | 807.2 | 1111.9 | 4.2 | 201.5 | 59.9 | 19.5 |
| ff | -40 C | 336.6 | 509.8 | 0.1 | 419.2 | 75.4 | 21.1 |
| ff | 27 C | 346.2 | 2000 | 0.2 | 411.9 | 76.4 | 21.1 |
| ff | 125 C | 372.8 | 2000 | 0.5 | 397.4 | 80.5 | 21.1 |

The extracted latch is 2.6 to 3 times slower than its schematic. SB and RB each carry about 11 fF, against a few femtofarads of device capacitance, and doubling every device of the core and the reset in a study deck with a lumped model of the extracted netlist, outside the repository, gained only about 20 %. A latch that meets 400 ps after extraction needs its core nets routed locally between neighbouring devices, or more gain ahead of it so that it regenerates from tens of millivolts. The offset bench of the next issue, which finds the threshold from the slice's own decisions, takes the fixed offset into the trim search.

#### Current and clock load

On the schematic the latch draws 25.7 to 38.1 uA from VDD and puts 12.9 to 15.2 fF on the clock tree, from `signoff sim signoff/flash5.toml latch --schematic` at the nine points at commit 96cb2ff. On the extracted netlist it draws 57.2 to 80.5 uA and loads the clock with 19.2 to 21.1 fF, as the table above gives. One comparator draws 164.6 uA at ff, 125 C on the schematic, against the 144 uA that the budget allows (finding 10 of the design review), so the row slice_current is missed.

### Latch bench

benches/latch.sp holds flash5_latch alone, as the slice drives it. An ideal 500 MHz clock passes through a clock leaf of two sg13_lv inverters into the CLK pin, which reaches the tail M1 and the precharge devices directly. The leaf has its own supply, so that the VDD source carries the latch alone. Each input comes from its own source at a common mode of VDD - 0.05 V through 3.4 kOhm, the second-stage load R3 or R4 of the slice, so that kickback shows on the pin. Q and QB each carry 2 fF.

| Leaf stage | NMOS | PMOS |
|---|---|---|
| first inverter | w = 0.5 um, ng = 1 | w = 1.0 um, ng = 1 |
| second inverter, into CLK | w = 1.0 um, ng = 1 | w = 2.0 um, ng = 2 |

Every leaf device has l = 0.13 um. The decision bench drives the slice CLK pin through the same leaf, and times tdec_ps from that pin.

The input follows the pattern ++-- over 16 rising edges, where + means INP above INN. An input that simply alternates at every edge would hide memory of the last decision, because memory that makes the latch toggle looks like speed. The bench runs the pattern at 10 mV, then resets and runs it again at 1 mV. It scores every edge just before the next one, and times each edge where the decision changes from the CLK pin through VDD/2 to the later of Q and QB through VDD/2. A wrong or missing decision counts one full period of 2000 ps.

| Figure | Meaning |
|---|---|
| tq10_ps, tq1_ps | worst clock-to-Q at 10 mV and at 1 mV |
| reset_mv | largest shortfall from VDD of DP, DN, SB, RB, SZ and RZ, or height of S and R above VSS, at the end of a low half, worst edge of both runs |
| kickback_mv | largest deviation of either input pin from its source, over both runs |
| ivdd_ua | mean latch current from VDD over the 10 mV run |
| clk_load_ff | charge into the CLK pin on the last rising edge of the 10 mV run, divided by VDD |

The bench reads reset_mv as the ideal clock starts to rise, one leaf delay before the pin follows. Later in the rise the pin lifts the precharged nodes above VDD through the gate overlap of the precharge devices, which would read as a negative shortfall.

The figures below come from `signoff sim signoff/flash5.toml latch --schematic --corner C --at temp=T` at the nine points, at commit 96cb2ff. Every decision was right at every point.

| Corner | Temperature | tq10_ps | tq1_ps | reset_mv | kickback_mv | ivdd_ua | clk_load_ff |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 186.7 | 227.4 | 0.29 | 348.1 | 30.3 | 14.0 |
| tt | 27 C | 187.1 | 229.7 | 0.39 | 347.2 | 30.5 | 14.0 |
| tt | 125 C | 194.3 | 239.2 | 0.54 | 342.4 | 31.9 | 14.1 |
| ss | -40 C | 289.3 | 347.1 | 0.42 | 227.2 | 25.7 | 12.9 |
| ss | 27 C | 286.8 | 347.6 | 0.57 | 230.0 | 25.9 | 12.9 |
| ss | 125 C | 292.5 | 361.2 | 0.77 | 229.0 | 27.0 | 13.1 |
| ff | -40 C | 130.3 | 158.8 | 0.19 | 491.2 | 35.6 | 15.2 |
| ff | 27 C | 131.6 | 160.4 | 0.26 | 474.8 | 36.1 | 15.2 |
| ff | 125 C | 138.7 | 166.3 | 0.37 | 453.5 | 38.1 | 15.2 |

On the schematic the rows latch_reset, latch_clock_to_q_10mv and latch_clock_to_q_1mv are met at all nine points, with the least margin at ss, 125 C. latch_kickback is missed at all nine, by 2.3 to 4.9 times its 100 mV. At commit 9cd30b2 a probe added to a copy of the tt, 27 C deck found the deepest excursion of the 1 mV run to be a dip of INP by 369 mV on the first rising clock edge. The review of the redraw traces it to DP and DN falling by VDD through the gate-drain overlap of M2 and M3 onto a pin that the bench holds with little capacitance (Design review findings, finding 4.2). In the runs at tt, the delays of all the changing edges of one run agree within 0.01 ps, so the pattern shows no memory of the last decision on the schematic.

The test test_clock_to_q_matches_a_single_decision compares tq10_ps with a separate deck that holds a fixed 10 mV input and gives one rising edge of an ideal clock after 5 ns of reset. At tt, 27 C that deck gives 173.8 ps against 181.9 ps from the bench, 4.4 % apart.

The decision bench with the leaf gives the figures below, from `signoff run signoff/flash5.toml` at commit 96cb2ff on the slice schematic. islice_ua is the slice's mean current from VDDA and VDD together, without the leaf.

| Corner | Temperature | tdec_ps | islice_ua |
|---|---|---|---|
| tt | -40 C | 227.0 | 134.2 |
| tt | 27 C | 234.7 | 141.1 |
| tt | 125 C | 253.0 | 152.3 |
| ss | -40 C | 352.8 | 123.1 |
| ss | 27 C | 365.1 | 129.5 |
| ss | 125 C | 392.1 | 139.6 |
| ff | -40 C | 159.2 | 146.7 |
| ff | 27 C | 164.2 | 154.7 |
| ff | 125 C | 174.6 | 164.6 |

decision_time holds at all nine points on the schematic, with 7.9 ps to spare at ss, 125 C, so its schematic row was dropped from signoff/pending. The project's stretch row slice_current, at most 144 uA for one comparator, is missed at tt, 125 C and at all three ff points, by up to 20.6 uA at ff, 125 C. vcm_latch_v stays as the section Latch input common mode gives it.

## Layouts of the slice cells

The latch, the flip-flop, the trim register and the slice are drawn from the project's device primitives. The latch, the flip-flop and the trim register are signed off as cells of signoff/flash5.toml with R+C extraction. The guard ring check of `make check` finds every device of the four cells inside a closed ring tied to its supply.

| Cell | Size | Area | Layout notes |
|---|---|---|---|
| flash5_latch | 33.06 x 15.655 um | 517.55 um2 | a mirror image about its axis, with SB and RB, Q and QB on track rows that swap at the axis |
| flash5_dff | 9.375 x 7.07 um | 66.28 um2 | strips of a PMOS over an NMOS sharing their gate, D at the left edge and Q at the right edge at the same height, so that copies abut into a chain |
| flash5_trimreg | 43.49 x 7.07 um | 307.47 um2 | five abutted flash5_dff cores and the TDOUT inverter in one ptap ring and one ntap ring |
| flash5_slice | 56.22 x 21.87 um | 1,229.5 um2 | the whole front end in one ptap ring, with flash5_latch placed as a cell in the top right corner |

The flip-flop takes 66.28 um2, 1.3 times the 52.6 um2 of the kit's sg13g2_dfrbp_1 as the kit's LEF gives it. It is the same static master-slave circuit as before, with its devices cut to 0.5 um PMOS and 0.3 um NMOS and drawn as strips in one pair of rings shared by the whole register. The register, 144.76 x 8.59 um before, now fits under the slice.

The slice stands in one ptap ring. The two output loads lie in a column at the left edge, and the npn13G2 block and the latch share the top band. Under the npn block, row A holds the tails with their cascodes, the follower sinks and the second stage. Row B holds the trim units, the 16-finger MSB unit in a lower row and the other units turned over above it, with their gates facing across the VBT band. Row C along the bottom edge holds every sg13_hv_nmos device, the trim switches, the follower trickles and the emitter trickles, under one ThickGateOx box, and the trim register abuts there. Before the redraw the slice measured 110.30 x 65.91 um, with every group of devices in a ring of its own and the trim units 6 um long.

flash5_slice is not yet a laid-out cell of signoff/flash5.toml, so the slice rows are still held on the schematic. A scratch configuration holding the slice alone, `signoff run --only drc,lvs`, passed DRC and LVS at commit 0e39336, with the emitter trickles as drawn. An earlier `signoff run` with the old slice in the configuration showed two problems. The decision bench on the extracted netlist scored 2000 ps, a wrong or missing decision, at all nine points, and the offset row took 994 s of spec time on 8 cores, with one sample at ss, 27 C that did not converge. The extracted slice is the next issue's work.

## Reference ladder

flash5_ladder divides VRP - VRN into 32 equal segments of rppd, so each segment drops 12.5 mV at the nominal 0.4 V. It is folded into two columns. The left column runs from VRN up through segments 1 to 16 to tap 16, and the right column from VRP up through segments 32 to 17 to the same tap. Tap k and tap 32 - k therefore lie in one row, k, where comparators k and 32 - k take them.

| Device | Kit device | Size |
|---|---|---|
| R1 to R32 | rppd | w = 16 um, l = 3.58 um, b = 0, 62.5 ohm nominal, 2.0 kOhm in all |
| C1 to C31 | cap_cmim | w = 4.2 um, l = 7.0 um, 46 fF nominal, from each tap to VSS |

The segment is the default of `annulus prim rppd-ladder`, so the project's row ladder_tap_error in signoff/prims.toml holds this very segment under the kit's mismatch. That row allows a tap error of 0.025 segment, which moves a DNL step by at most 0.05 LSB, a sixth of the dnl row. The nominal values come from the PCell formulas with typical sheet resistance and capacitance, as tests/test_cell_ladder.py checks them.

### Ports

| Port | Direction | Description |
|---|---|---|
| VRP, VRN | input | ladder ends, on Metal3 at the right and left edges of row 0 |
| TAP1 to TAP31 | output | taps, each on a shielded Metal3 line that reaches both edges of its row |
| VSS | supply | shields, capacitor bottom plates and the substrate tie, on the Metal2 spine at the left edge |

TAP16 is the ladder midpoint, which the flash5 top brings out as VCMO.

### Layout

Each segment lies turned by 90 degrees, its 16 um width along the column and a head on either side, so that a column is under 5 um wide. A joint is a Metal1 bar over the heads of its two segments, and the joints alternate sides up the column. Every segment therefore sees the same bars, which scale the whole string alike and leave the division equal. The right column sits 3 um above the left one, so that the two tap lines of a row never pass over each other's drop. At the top a Metal1 bridge joins the two columns, and tap 16 is taken from its middle. VRN and VRP land on their bars through a row of 17 to 19 cuts on each via level, fewer at the least pitch, so that the ladder current enters without a single cut in series.

Each tap drops through a hole in the Metal2 shield to its joint, 1 um above the lower end of its upper head, and runs on a 0.3 um Metal3 line across the whole cell over a Metal2 band 0.5 um wider on each side. The bands meet the Metal2 spine at the left edge. Each capacitor lies over its own column just above its tap line, its top plate takes the tap through a stack to TopMetal1, and its bottom plate runs on Metal5 to the spine. A ptap strip under the columns makes the substrate node of every rppd.

The rows are as far apart as one comparator is tall, flash5_slice and flash5_trimreg with the 0.24 um well gap between them, rounded up to 20 nm. That is 29.18 um today, and the ladder follows when either cell is redrawn. Two rows of segments must stay 1 um apart, which sets a least pitch of 17.4 um, and a pitch under it is refused. At 29.18 um the cell measures 14.93 x 473.97 um, 7,076.4 um2 as the area figure of `signoff run signoff/flash5.toml` at commit 51d72cd reports it. At the least pitch it measures 14.93 x 297.27 um, read from a layout drawn by hand at that pitch from the sources of commit 8212492. A configuration holding that cell alone passed DRC and LVS, and so did the cell drawn at 25 um and 40 um. These runs are not kept as tests.

The section Block plan places the ladder between the two columns of comparators.

The decoupling capacitors are single cap_cmim devices drawn by the cmim primitive. The cmim-array primitive splits its units into two matched halves for a ratio, which a lone tap capacitor does not need.

### Settling

A tap capacitor halves the peak of a kick but keeps its charge longer, and a charge still on the tap at the next rising edge moves the next decision. The capacitor is therefore small, so that the loaded ladder settles within the clock period. The ladder bench kicks 1 fC into every tap at each rising edge of a 500 MHz clock and, in the tenth period, reads the largest peak on any tap and the largest residual just before the next edge. The figures come from `signoff run signoff/flash5.toml` on the extracted netlist at commit 51d72cd, with the rows 29.18 um apart.

| Corner | kick_peak_mv | memory_pct, -40 C to 125 C |
|---|---|---|
| tt | 15.9 | 1.07 to 1.16 |
| ss | 15.0 | 2.13 to 2.29 |
| ff | 17.0 | 0.45 to 0.49 |

memory_pct is the residual as a share of the peak, and the project's row ladder_memory holds it under 10 %. The peak of 15 to 17 mV for each femtocoulomb means that the slices may kick each tap by at most about 0.35 fC a decision to stay within the 6 mV kickback row. The slice's own kick charge has not been measured yet, so the dynamic bench decides whether this capacitor stands. The peak was compared once with the charge over the capacitor, 22.1 mV by hand for 1 fC on 46 fF. The schematic gives 19.2 mV at tt, 27 C in test_kick_peak_matches_charge_over_capacitance, and the extracted netlist less, because the wiring adds to the capacitor.

### Sign-off

flash5_ladder is a cell of signoff/flash5.toml with parasitics = "c", because Magic's resistance extraction fails on cells without MOS devices. The extracted netlist therefore has no wire resistance, and the bars, the bridge and the cuts at VRN and VRP are not in it. `make check` runs the shields check on it and on the rppd-ladder primitive. The check traces every TAP net from its label through the metals and vias. It fails unless the VSS shield on Metal2 covers the net's Metal3 line everywhere outside its own drop holes, and unless the net holds nothing larger than a via pad on any metal but its route and the metals where it meets its devices, Metal1 and TopMetal1 here. The fault shield_missing removes the shield band under the left line of TAP7, and the check must then fail on TAP7.

## Block plan

flash5 must fit 80,000 um2, and the plan keeps a tenth of that spare, so it holds the block to 72,000 um2. The comparators stand in 16 rows on both sides of the ladder strip. Row k holds comparator k on the left and comparator 32 - k on the right, so that both take their taps straight off the ladder's row k. A comparator is one flash5_slice with its flash5_trimreg below it, 0.24 um apart so that the register's NWell keeps its space to the slice's substrate ring (NW.f). The register is narrower than the slice, and its free corner takes the comparator's clock leaf of two inverters. The trim pins of the two cells do not line up yet. The slice takes T3, TB3, T4, TB4, T2, TB2, T1, TB1, T0 and TB0 from left to right, and the register gives TB0, T0 up to TB4, T4 at its flip-flop pitch. The comparator cell, drawn with the trim chain, reorders them on Metal3 over the register, which leaves Metal3 to Metal5 free.

| Share | Size | Area |
|---|---|---|
| comparator, slice and trim register | 56.22 x 29.18 um | 1,640 um2 |
| comparator array, 16 rows of two comparators and the ladder strip | 127.37 x 473.97 um | 60,370 um2 |
| bias block, in the free right-hand place of row 16 | 56.22 x 29.18 um | inside the array |
| channel under the array, for the clock trunk, the trim chain's turns and the supply straps | 127.37 x 8 um | 1,019 um2 |
| encoder, across the width of the array | 127.37 x 39.26 um | 5,000 um2 |
| guard and supply ring round the block | 3 um on each side | 3,927 um2 |
| block | 133.37 x 527.23 um | 70,316 um2 |

The array is as tall as the ladder at the comparator pitch, 473.97 um, a little more than 16 comparators, because the ladder's row 0 holds VRN and VRP below comparator 1. Row 16 holds only comparator 16, whose taps both come from the ladder's midpoint, so the bias block takes the other place and feeds VBN, VBC and VBT to both columns over the shortest run. The Q outputs, the trim chain and the clock run over the comparators on Metal4 and Metal5 lanes, down to the encoder and the channel, and take no area of their own. Each comparator's Q and QB take a Metal5 lane 0.2 um wide at a 1.25 um pitch, so the 32 lanes of one column use 40 um of the 56.22 um over it, and the longest lane, from row 16 to the encoder, is 480 um. The decision bench loads Q and QB with it.

The figures come from the cells as this commit draws them. tests/test_cell_ladder.py rebuilds the plan from the drawn slice, trim register and ladder in test_block_plan_fits_the_area_row_with_margin and test_comparator_fits_its_share, so a cell that grows past the plan fails `make check`. The project's rows slice_area and trimreg_area hold the two comparator cells at 1,280 um2 and 320 um2, which together leave the plan inside its limit. trimreg_area is met in `signoff run` and binding. slice_area is a stretch row, because flash5_slice is not yet a laid-out cell of signoff/flash5.toml and its area figure does not exist there. A scratch configuration of the slice alone gave 1,229.5 um2.

The figures of this section are of the slice as laid out, which predates the decision path of the study. That path is estimated at 2,060 um2, and drawn at that size it would not fit the plan. The encoder, the bias block and the clock trunk are not drawn yet, so their shares are budgets. The encoder has its own 5,000 um2 in the architecture, and the bias block and the trunk must fit the places given here.
