# gmunit

`gmunit` is the transconductor unit of the post-gain. Every path of `hrm6p_core` is a segment of 5 or 7 such units in parallel, and the dummy quads at the signal-free positions are units with their gates at VSS. A unit is a pseudo-differential NMOS pair (MA, MB) with no tail, whose drain currents are commutated onto OUTP and OUTN by a quad of NMOS switches (S1 to S4). The load (50 Ω from each output to VDD) feeds the current. All six devices are sg13_lv_nmos, one instance each with ng = 1, so that the extracted netlist holds the same device count as the schematic and draws the same mismatch.

With no tail the unit current follows the gate voltage, which comes from the baseband common mode. That common mode is VCM, made by a replica: one more `gmunit` with both LO gates at VDD and both outputs tied to its own gates, fed by IREF. The DAC takes VCM as its common mode, the pre-gain passes it to every gate, and each unit then carries IREF at every corner.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | in | gates of MA and MB, from a pre-gain pair (AIP25/AIN25 and so on) |
| LOA, LOB | in | switch gates, LO line m and its complement m + 4 |
| OUTP, OUTN | out | RF current to the load |
| VSS | supply | sources and substrate |

With LOA high, S1 takes the current of MA to OUTP and S3 that of MB to OUTN, and LOB swaps them.

## Segments and paths

`gomsizer postgain` turns the 4 : 5.6 : 4 post-gain ratio of the paper into whole units (5 : 7 : 5, exact), forms the composite weights 5.8 : 8.2 : 5.8 with the pre-gains 2/5 and 3/5, and from them the resultant 29 : 41 : 29. The centre-to-outer ratio is 0.0297 % below √2. It then lists every path of the block with its gates, units and LO pair. Each channel has seven active paths (41 units). Paths (-1, -1) and (+1, +1) would cancel, so they are built as dummy quads of 3 and 4 units, which brings every LO pair to 24 units and every LO line to 48 switch gates. The tool refuses a table whose lines are loaded unequally, a ratio that no unit count of at most 16 meets within 0.1 %, and a resultant more than 0.03 % from 1 : √2 : 1. The equation layer reads the same table for its Monte Carlo of the project's paths.

## Sizing

The unit is drawn with MA and MB at w = 1.5 µm, l = 0.5 µm and the switches at w = 6 µm, l = 0.13 µm. `gomsizer postgain --write` then sets IREF and the full-scale swing V_FS by running the `gmunit` bench on the schematic:

- The unit transconductance needed at ss_hot is the one that gives the -10 dBm tone (2.828 mA peak differential) at V_FS. The wanted sideband is 4/π × 16.40 × gm × V_FS, where 16.40 is the sum of the composite weights at their LO phases in one channel.
- IREF is the least value, on a 0.1 µA step, whose unit gm at ss_hot is 15 % above that need. The margin is kept for the finite LO edges and the extracted wiring.
- V_FS is the largest swing on a 0.05 V grid from 0.75 V whose compression stays within 0.25 dB at every corner and whose baseband swing about VCM stays 50 mV inside both rails at every corner.

The current sizing is IREF = 80.2 µA and V_FS = 0.75 V. The swing stops at the lower end of its range because compression at ss_hot reaches 0.25 dB there, so the pre-gain noise term keeps no margin from a larger swing.

## Bench

benches/gmunit.sp is rendered from templates/gmunit_bench.sp.j2 with the sizing. It biases one unit from the replica, holds LOA high and LOB low, and holds both outputs at VDD less the DC drop that 82 active units put across the 50 Ω loads (0.164 V). The baseband drive sits on VCM.

| figure | definition |
|---|---|
| `vcm_v` | replica gate voltage |
| `i_unit_ua`, `i_err_pct` | unit current, and its error against IREF |
| `bb_headroom_v`, `bb_floor_v` | VDD above VCM + V_FS/2, and VCM - V_FS/2 above VSS |
| `gm_us` | differential output current over differential input voltage at 1 MHz |
| `comp_db` | loss of the fundamental of a full-scale tone at the 3/5 node (0.6 V_FS peak), against gm |
| `comp_fs_db` | the same with the whole V_FS at the gates |
| `noise_pa`, `noise_white_pa` | differential output noise current at 10 MHz and at 100 MHz |
| `noise_dbc` | noise of the 82 active units at f_LO + 10 MHz against the full-scale carrier |

The compression is taken from a quasi-static DC sweep of the drive phase over half a turn, whose fundamental is 2/π times the integral of the output current times cos θ. Offsets and even-order terms drop out of it, as they do from the half-difference of +V_FS and -V_FS. A positive figure is compression and a negative one expansion. The noise term counts the 10 MHz density through the first harmonic of the commutation only (4/π² of the power) and the 100 MHz density for every other harmonic.

## Rows

| row | limit | reason |
|---|---|---|
| `gmunit_gm` | at least 185.8 µS | the -10 dBm tone at ss_hot with the compression there |
| `gmunit_current` | within ±10 % | the path power is budgeted at ff_cold from IREF |
| `gmunit_comp` | within ±0.5 dB | linearity over V_FS at the largest pre-gain node |
| `gmunit_comp_fs` | within ±0.5 dB, stretch | the same with V_FS at the gates |
| `gmunit_gm_sigma` | sigma/mean at most 2.24 % (40 samples, three corners) | a 5-unit segment then stays within the 1 % path gain sigma of the HRR study |
| `gmunit_noise` | at most -156.45 dBc/Hz | the plan's transconductor term, -157.7 - 10 log(V_FS) |
| `gmunit_noise_current` | at most 3.32 pA/√Hz, stretch | the same term at exactly the ss_hot need of gm |
| `gmunit_bb_headroom`, `gmunit_bb_floor` | at least 50 mV | the DAC's swing about VCM inside the rails |

## Checks of the bench

tests/test_postgain.py runs the bench on the schematic and checks two of its figures by other means:

- The output noise at 100 MHz against 4kTγ gm of MA and MB plus their flicker term at 100 MHz, with gm, γ (from the drain noise density) and the flicker density read from the same operating point. They agree within 5 %.
- The compression against a transient of a real 1 MHz tone at ss_hot and ff_cold, whose fundamental is compared with the AC transconductance. They agree within 0.01 dB.

## Results

signoff runs the bench on the extracted unit and replica (R and C) at the three corners. The figures below are from `signoff run signoff/hrm6p.toml` at commit a1b0cb3.

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| `gmunit_gm` (µS) | 259.2 | 213.4 | 323.4 |
| `gmunit_current` (%) | +2.12 | -0.31 | +6.89 |
| `gmunit_comp` (dB) | 0.118 | 0.248 | 0.058 |
| `gmunit_comp_fs` (dB, stretch) | 0.285 | 0.730, missed | 0.048 |
| `gmunit_gm_sigma` (sigma/mean) | 1.42 % | 1.21 % | 1.67 % |
| `gmunit_noise` (dBc/Hz) | -160.35 | -158.62 | -162.43 |
| `gmunit_noise_current` (pA/√Hz, stretch) | 3.373, missed | 3.316 | 3.353, missed |
| `gmunit_bb_headroom` (V) | 0.247 | 0.063 | 0.419 |
| `gmunit_bb_floor` (V) | 0.203 | 0.267 | 0.151 |

The unit current is IREF (80.2 µA) times one plus `gmunit_current`. It rises at ff_cold because the switches then hold the transconductor drains about 0.25 V higher than the replica holds its own, and a longer channel did not reduce that in an exploratory sweep of l from 0.5 to 2 µm at ff_cold, which is not kept in the repository. The 40 mismatch samples include the replica's own mismatch, which moves every unit alike, so the sigma overstates the spread between the units of a segment.

The stretch row with the whole V_FS at the gates is missed at ss_hot. The compression that matters in the block is the one at the 3/5 node, which the binding row holds. The stretch noise-current row is missed by 1.0 to 1.6 % at tt and ff_cold, where gm is above the ss_hot need and the carrier grows with it, so `gmunit_noise` still holds with 2.2 dB to spare at ss_hot.

## Budget

`gomsizer postgain --budget` prints the budget from bench runs on the schematic:

| item | value |
|---|---|
| path current needed for -10 dBm at ss_hot, no margin | 4.906 mA (IREF 59.7 µA) |
| path current as sized (tt, ss_hot, ff_cold) | 6.716, 6.556, 7.030 mA |
| path power at ff_cold, replica included | 9.386 mW, against 10 mW in the plan |
| transconductor noise at ss_hot | -158.65 dBc/Hz, against -156.45 dBc/Hz in the plan |
| gate load of one transconductor device at tt | 6.94 fF from the operating point (7.30 fF from an AC run) |
| gate load of a 2/5 node (24 gates) and a 3/5 node (17 gates) | 167 fF and 118 fF |
| LO load of one unit on each of its lines at tt, 864 MHz | 15.10 fF active, 14.76 fF dummy |
| LO line load | 360.1 fF on LO0, LO2, LO4, LO6 and 362.5 fF on the odd lines |

The 15 % gm margin costs 1.6 mA of path current, which is 2.2 mW at ff_cold. The gate load of the pre-gain nodes is not yet in the pre-gain sizing (pending `gomsizer:pregain_gate_load`). The dummy units load their lines 2.3 % less than active units, so the even lines carry 0.67 % less than the odd ones. Scaled from the 0.54° that the review found for an 11 % load step, this is a skew of about 0.03°, which limits HRR3 near 70 dB.

## Layout

layout/gmunit.py draws the unit with the SG13_dev nmos and ptap1 PCells, reading every spacing from the kit's rule table through layout/cellkit.py, which layout/pregain.py shares. The cell is 4.14 µm wide and 11.105 µm high (45.975 µm²) and tiles at a 4.08 µm pitch. The substrate tie and VSS rail run along the bottom, with MA and MB above them in the same orientation and their gate contacts as the INP and INN pads. The four switches stand in one row above, with OUTP and OUTN on Metal2 across the cell over the switches and LOA and LOB on Metal2 across the top, so that units placed side by side share these tracks.

Ports must be labelled on Metal1, so OUTP and OUTN sit on the drains of S1 and S2. In the extracted bare unit S3 and S4 therefore see about 10 Ω more to their output port than S1 and S2, and about 19 Ω more on their gates. In a tiled block the labels of the level above decide this. The drawing was checked at a second sizing (gm_w_um 2.0, switch_w_um 4.0) and in a row of three units for DRC once, and neither is part of CI.
