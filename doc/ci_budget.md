# CI compute budget

CI ends within 60 minutes on 2 cores. This table holds the CPU seconds of each bench run at tt, measured on the schematic netlists of this commit by running each deck once per point with one ngspice thread. The offset figure is the mean of three mismatch samples. The architecture's Compute budget section gives the plan that these figures are set against.

| Bench | Cell | -40 C | 27 C | 125 C | Runs in `signoff run` | CPU minutes |
|---|---|---|---|---|---|---|
| preamp | flash5_preamp | 0.6 s | 0.3 s | 0.3 s | 9 | 0.1 |
| offset | flash5_slice | 6.0 s | 2.4 s | 3.4 s | 9 x 20 samples | 12 |
| decision | flash5_slice | 9.4 s | 7.3 s | 7.0 s | 9 | 1.2 |
| latch | flash5_latch | 2.6 s | 2.7 s | 2.7 s | 9 | 1.3 |
| pair | hbtpair | | | | 3 and 20 samples | under 0.5 |
| cmim_array | cmimarray | | 0.2 s | | 3 and 20 samples | under 0.5 |
| rppd_ladder | rppdladder | 0.15 s | 0.16 s | 0.17 s | 3 x 20 samples | 0.2 |
| ladder | flash5_ladder | | 0.16 s | | 9 | under 0.1 |
| latch_offset | flash5_latch | | 3.4 s | 3.4 s | 2 x 20 samples | 6.3 |
| slice_powerdown | flash5_slice | 0.26 s | 0.29 s | 0.65 s | 9 | under 0.1 |

The latch and decision figures are the mean user CPU time of three and two reruns of `ngspice -b run.sp`, with the .spiceinit that signoff writes and one thread, in the tt folders that `signoff sim signoff/flash5.toml latch --schematic --corner tt` and the same command for decision left at commit 9cd30b2. The decision bench then had the clock leaf and the redrawn latch. The latch deck runs two transients of 33 ns, the pattern at 10 mV and at 1 mV. On the extracted netlist of commit 96cb2ff one run at tt, 27 C takes 8.8 CPU seconds, the user time of `ngspice -b run.sp` over three reruns in the folder that `signoff run` left, so its nine points take 1.3 CPU minutes, and the CPU minutes of the table are priced from that figure. tests/test_latch.py runs it eight times and a single-decision deck once, 19 CPU seconds in all, and tests/test_decision.py takes 25 CPU seconds with the forward-bias cases of commit 0092ed7.

The ladder figure is the user CPU time of `ngspice -b run.sp` in a 27 C folder that `signoff sim signoff/flash5.toml ladder` left at commit 8212492, on the extracted netlist. Its test, test_kick_peak_matches_charge_over_capacitance, runs the bench once on the schematic in about a second.

The latch_offset times are the mean user CPU time of `ngspice -b run.sp` on the first three sample decks that `signoff sim signoff/flash5.toml latch_offset --schematic --corner tt --samples 20` left at each temperature at commit 5763c02, with the kit's .spiceinit and one thread, 3.16 to 3.50 s a sample. They come from the schematic netlist, because the layout of flash5_latch does not yet match the schematic of commit ef322c2 and `signoff extract` refuses it. On the extracted netlist of commit 96cb2ff one sample at tt, 27 C takes 9.5 CPU seconds, measured the same way on the first sample deck of the `signoff run` of that commit, so its 40 samples take 6.3 CPU minutes in `signoff run`, more than the 5 CPU minutes that the plan holds for the latch, encoder, bias and trim chain cells together, and its tests, tests/test_latch_offset.py, add about 22 CPU seconds.

The rppd_ladder times are the mean of three reruns of the first sample's deck of `signoff run signoff/prims.toml` at commit 7388bf7, on the extracted netlist, with the kit's .spiceinit and one thread. Its tests, tests/test_prim_rppd_ladder.py and tests/test_prim_shielded.py, add about 2.5 CPU seconds, one ngspice run of 40 ladders among them.

The offset and slice_powerdown figures are the user CPU time of `ngspice -b run.sp` with the .spiceinit that signoff wrote and one thread, in the tt folders that `signoff run signoff/flash5.toml` left at commit 89f7bed, the first three samples at each temperature for the offset bench. The offset bench now runs at a 1.33 V common mode and adds a sweep over the whole full scale with the chosen code, for vbc_max_v. It takes 2.4 CPU seconds per sample at tt, 27 C, inside its limit of 3, and 6.0 s at -40 C, where most operating points fall back to gmin stepping. Over the nine points it needs about 12 CPU minutes against the 9 of the plan. slice_powerdown writes three operating points a run, and its post script benches/lv_voltage.py reads them in well under a second. The decision bench stays inside its minute. The tests add about 5 CPU minutes, most of it the untrimmed offset check with 40 samples and the trim register at three corners.

The cmim_array figure comes from the extracted netlist instead, because the wiring that extraction adds is part of what that bench measures. It is the CPU time of `ngspice -b run.sp` in the tt folder that `signoff sim signoff/prims.toml cmim_array --corner tt` left at commit 89ad421, 0.15 to 0.22 s over three runs. At the same commit, DRC, LVS and extraction of cmimarray took 12 CPU seconds in `signoff run` on a configuration holding that cell alone, and tests/test_prim_cmim.py and tests/test_prim_cmim_array.py took 4.4 CPU seconds together.

`.ci/run` prints the wall time of `make check` and of each configuration. A clean clone of commit c4fa372, run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, took 1,589 s of wall time on 2 cores, with pytest at 359 s and `signoff run signoff/flash5.toml` at 873 s. It failed only because signoff/pending still held the schematic row of decision_time, which the run met, and the next commit dropped that row. A clean clone of commit bca1974, run as `taskset -c 0,1 bash .ci/run` with a new empty HOME, took 649 s of wall time on 2 cores. Of that, `signoff run signoff/prims.toml` took 19 s and `signoff run signoff/flash5.toml` 384 s, and pytest 228 s. A clean clone of commit 43c6cee, run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, passed in 1,209 s of wall time on 2 cores, with pytest at 337 s, `signoff run signoff/prims.toml` at 23 s and `signoff run signoff/flash5.toml` at 826 s, so the slice redraw leaves CI within its hour with 40 minutes to spare. A clean clone of commit 94221f5, with the decision bench searching by decisions and the slice of candidate d, run the same way, passed in 1,568 s of wall time on 2 cores, with pytest at 485 s, `signoff run signoff/prims.toml` at 20 s and `signoff run signoff/flash5.toml` at 1,043 s. A review deck ran on the machine's other cores during part of that run, so the figure may be a little high. A configuration holding flash5_ladder alone, run with `--only drc,lvs,pex` at commit 8212492 on 8 cores, took 5 s of DRC and under a second each of LVS and extraction. The shields check takes under half a second on each ladder, and the shield_missing fault took 1 s in the flash5 run.

The decision bench searches its threshold by decisions in one transient of 22 cycles, 45 ns, and loads Q and QB with their lanes. Its figures above are the user CPU time of `ngspice -b run.sp` with the .spiceinit that signoff writes and one thread, once each, in the tt folders that `signoff sim signoff/flash5.toml decision --schematic --corner tt --at temp=-40,27,125` left on the sources of commit 5798ae3, the slice of candidate d. The nine points take about 1.2 CPU minutes, against the one minute of the plan. On the extracted netlist of the slice as laid out before the study, from a scratch configuration outside the repository that enables its layout, one run at ss, -40 C takes 121 CPU seconds, 94 of them in the sparse factorisation, so the nine points would take about 18 CPU minutes once the slice is extracted in `signoff run`. tests/test_decision.py runs the bench about 29 times, some runs short, and takes about 190 CPU seconds, and tests/test_code_drift.py under a second, since its runs are replaced by stand-ins or fail at once.

The decision-path study, `make study-path` and `make study-drift`, runs outside CI. The first takes about 40 runs of the bench for each of the five candidates, and the second 120.
