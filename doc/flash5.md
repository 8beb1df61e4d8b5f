# flash5 datasheet

flash5 is the 5-bit flash quantizer of annulus. This datasheet grows with the block. So far it covers the preamp core, flash5_preamp, which every slice is built around.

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

The figures below come from the `signoff run signoff/flash5.toml` of `make check`, on the extracted netlist with parasitics = "rc". The bench benches/preamp.sp feeds the tails from an ideal 35 uA reference into a diode-connected copy of the tail device, holds the input at the threshold of comparator 31 (375 mV, common mode 1.40 V) and reads the differential gain at 1 kHz.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 4.26 | 3.44 | 2.72 |
| ss | 4.53 | 3.67 | 2.91 |
| ff | 3.97 | 3.20 | 2.52 |

The project's stretch row preamp_gain asks for at least 3.0 V/V and is missed at 125 C in all three corners. The tail current is constant over temperature here, so gm falls as 1/T. The slice study takes this up with its bias.

The gain at tt, 27 C was compared with the hand value gm x RL by the test test_gain_at_threshold_matches_gm_times_rl on the schematic netlist. Both pairs draw 76.0 uA in all, so each device carries 19.0 uA and gm = 19.0 uA / 25.87 mV = 0.735 mS. With RL = 4981 ohm the hand value is 3.66 V/V, and ngspice gives 3.43 V/V, 6 % lower, as base and emitter resistance would make it.
