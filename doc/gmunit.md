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

The unit is drawn with MA and MB at w = 1.5 µm, l = 0.5 µm and the switches at w = 4 µm, l = 0.13 µm. `gomsizer postgain --write` then sets IREF and the full-scale swing V_FS by running the `gmunit` bench on the schematic:

- The unit transconductance needed at ss_hot is the one that gives the -10 dBm tone (2.828 mA peak differential) at V_FS. The wanted sideband is 4/π × 16.40 × gm × V_FS, where 16.40 is the sum of the composite weights at their LO phases in one channel.
- IREF is the least value, on a 0.1 µA step, whose unit gm at ss_hot is 15 % above that need. The margin is kept for the finite LO edges and the extracted wiring.
- V_FS is the largest swing on a 0.05 V grid from 0.75 V whose compression stays within 0.25 dB at every corner and whose baseband swing about VCM stays 50 mV inside both rails at every corner. Where even 0.75 V misses that target, V_FS stays at 0.75 V, the tool says so, and the `gmunit` rows judge the unit at their own limits.

The current sizing is IREF = 84.0 µA and V_FS = 0.75 V. At 4 µm switches the compression at ss_hot is 0.36 dB at 0.75 V, so the swing sits at the floor of its range outside the 0.25 dB target, and the margin kept for extraction and mismatch is what the ±0.5 dB row leaves.

## Switch width

The switch width sets the LO line load, because every line carries the switch gates of 24 units. The LO generator wants the least load, and the switches want width for headroom, so the width is chosen by `gomsizer postgain --switch-widths`. Each width in the list is sized as `--write` sizes it (IREF and V_FS, the transconductor left at 1.5/0.5 µm), characterised at tt, ss_hot and ff_cold, and the load on its heaviest LO line measured at tt and 864 MHz. The tool then takes the least width at which every `gmunit` row holds at every corner. It reads the rows from the signoff configuration, so the choice and signoff share their limits. The stretch rows and the sigma row, which needs 40 mismatch samples, are left out and named in the printout. With `--write` the section of the chosen width is written.

The table below is from `gomsizer postgain --switch-widths 6,4,3.5,3,2.5,2 --write` on the schematic. V_FS is 0.75 V at every width. The least headroom is at ss_hot and the least floor at ff_cold at every width. The tightest row is the one with the least room left, as a share of its limit (of half the window for a two-sided row).

| switch w (µm) | LO line (fF) | IREF (µA) | compression tt / ss_hot / ff_cold (dB) | gm tt / ss_hot / ff_cold (µS) | headroom, ss_hot (V) | floor, ff_cold (V) | verdict |
|---|---|---|---|---|---|---|---|
| 6 | 362.5 | 80.2 | 0.115 / 0.245 / 0.053 | 259.7 / 213.7 / 324.1 | 0.0637 | 0.1504 | holds, tightest row `gmunit_gm` at ss_hot (27.9 µS, 15 %) |
| 4 | 243.8 | 84.0 | 0.150 / 0.360 / 0.079 | 263.9 / 216.5 / 329.4 | 0.0535 | 0.1563 | holds, tightest row `gmunit_bb_headroom` at ss_hot (3.5 mV, 7 %) |
| 3.5 | 214.1 | 85.9 | 0.168 / 0.419 / 0.091 | 266.1 / 217.9 / 332.3 | 0.0487 | 0.1592 | refused, `gmunit_bb_headroom` |
| 3 | 184.4 | 89.1 | 0.196 / 0.512 / 0.109 | 270.2 / 220.3 / 337.4 | 0.0408 | 0.1640 | refused, `gmunit_comp` and `gmunit_bb_headroom` |
| 2.5 | 154.7 | 95.0 | 0.246 / 0.665 / 0.139 | 277.8 / 224.2 / 347.0 | 0.0269 | 0.1725 | refused, no IREF found, `gmunit_comp` and `gmunit_bb_headroom` |
| 2 | 125.4 | 111.7 | 0.383 / 0.933 / 0.206 | 298.4 / 230.6 / 373.7 | -0.0095 | 0.1953 | refused, no IREF found, `gmunit_comp` and `gmunit_bb_headroom` |

At 2.5 and 2 µm the IREF search stops without meeting the gm need, and the figures are those at the last IREF it tried. We chose 4 µm, which takes the line load from 362.5 fF to 243.8 fF.

The choice is limited by the baseband headroom at ss_hot. A narrower switch needs more gate drive to carry the unit current, so it pulls the transconductor drains down and compresses more. The IREF search answers the compression with more current, which raises VCM and with it the top of the baseband swing. At 3.5 µm that leaves 48.7 mV against the 50 mV row, and at 3 µm the compression row fails as well. The figures for 3 µm and 2 µm in the LO generator section of the gomsizer architecture (0.44 dB and 0.68 dB at ss_hot) were taken at the 6 µm sizing's IREF of 80.2 µA, without solving IREF again, which is why they look better than the rows above. The levers that would allow a narrower switch are the 15 % gm margin, which sets IREF, and a transconductor sized for a lower VCM. The tool resizes neither.

## Bench

benches/gmunit.sp is rendered from templates/gmunit_bench.sp.j2 with the sizing. It biases one unit from the replica, holds LOA high and LOB low, and holds both outputs at VDD less the DC drop that 82 active units put across the 50 Ω loads (0.172 V). The baseband drive sits on VCM.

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
| `gmunit_gm` | at least 188.3 µS | the -10 dBm tone at ss_hot with the compression there |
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

signoff runs the bench on the extracted unit and replica (R and C) at the three corners. The figures below are from `signoff run signoff/hrm6p.toml` in the CI run of commit 50f9ad7 on a clean clone (8.725 fF of wiring in `gmunit`), which also runs the 40 mismatch samples of the sigma row.

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| `gmunit_gm` (µS) | 263.4 | 216.2 | 328.7 |
| `gmunit_current` (%) | +1.27 | -0.62 | +5.78 |
| `gmunit_comp` (dB) | 0.153 | 0.364 | 0.084 |
| `gmunit_comp_fs` (dB, stretch) | 0.421 | 1.050, missed | 0.130 |
| `gmunit_gm_sigma` (sigma/mean) | 1.39 % | 1.17 % | 1.64 % |
| `gmunit_noise` (dBc/Hz) | -160.37 | -158.55 | -162.47 |
| `gmunit_noise_current` (pA/√Hz, stretch) | 3.411, missed | 3.349, missed | 3.391, missed |
| `gmunit_bb_headroom` (V) | 0.239 | 0.053 | 0.413 |
| `gmunit_bb_floor` (V) | 0.211 | 0.277 | 0.157 |

Every binding row holds. The headroom at ss_hot keeps 3.3 mV. Its 40 mismatch samples there range from 46.0 to 59.1 mV, because the replica's own mismatch moves VCM, so a chip at the low end has 4 mV less headroom than the row asks. The row is judged without mismatch. The same replica mismatch moves every unit alike, so the sigma row overstates the spread between the units of a segment.

The unit current is IREF (84.0 µA) times one plus `gmunit_current`. It rises at ff_cold because the switches hold the transconductor drains higher than the replica holds its own. At the earlier 6 µm sizing this was about 0.25 V, and a longer channel did not reduce it in an exploratory sweep of l from 0.5 to 2 µm at ff_cold, which is not kept in the repository.

The stretch row with the whole V_FS at the gates is missed at ss_hot. The compression that matters in the block is the one at the 3/5 node, which the binding row holds. The stretch noise-current row is missed at every corner by 0.9 to 2.7 %, because IREF and with it the unit's noise rose with the narrower switch, while `gmunit_noise` still holds with 2.1 dB to spare at ss_hot.

The limit of `gmunit_gm` was 185.8 µS, the ss_hot need with 0.25 dB of compression. With the 0.36 dB that the 4 µm unit has there, the need is 188.2 µS (`gomsizer postgain --budget`, 188.3 µS in the sizing file after rounding up), so the row now asks for 188.3 µS, which the extracted 216.2 µS clears.

## Budget

`gomsizer postgain --budget` prints the budget from bench runs on the schematic. The figures are from that command at the 4 µm sizing.

| item | value |
|---|---|
| path current needed for -10 dBm at ss_hot, no margin | 5.021 mA (IREF 61.3 µA) |
| path current as sized (tt, ss_hot, ff_cold) | 6.976, 6.846, 7.287 mA |
| path power at ff_cold, replica included | 9.730 mW, against 10 mW in the plan |
| transconductor noise at ss_hot | -158.57 dBc/Hz, against -156.45 dBc/Hz in the plan |
| gate load of one transconductor device at tt | 6.98 fF from the operating point (7.39 fF from an AC run) |
| gate load of a 2/5 node (24 gates) and a 3/5 node (17 gates) | 168 fF and 119 fF |
| LO load of one unit on each of its lines at tt, 864 MHz | 10.16 fF active, 9.87 fF dummy |
| LO line load | 241.8 fF on LO0, LO2, LO4, LO6 and 243.8 fF on the odd lines |

Against the 6 µm sizing the narrower switch saves 118.7 fF a line, which is 1.43 mW of line power for the eight lines at ff_cold and 864 MHz (C V² f at 1.32 V), and costs 0.34 mW of path power. The 15 % gm margin costs 1.8 mA of path current at ss_hot, and about 2.6 mW at ff_cold, where the path current scales with IREF. The gate load of the pre-gain nodes is not yet in the pre-gain sizing (pending `gomsizer:pregain_gate_load`). The dummy units load their lines 2.9 % less than active units, so the even lines carry 0.85 % less than the odd ones. Scaled from the 0.54° that the review found for an 11 % load step, this is a skew of about 0.04°.

## Layout

layout/gmunit.py draws the unit with the SG13_dev nmos and ptap1 PCells, reading every spacing from the kit's rule table through layout/cellkit.py, which layout/pregain.py shares. The cell is 4.14 µm wide and 9.105 µm high (37.695 µm²) and tiles at a 4.08 µm pitch. The substrate tie and VSS rail run along the bottom, with MA and MB above them in the same orientation and their gate contacts as the INP and INN pads. The four switches stand in one row above, with OUTP and OUTN on Metal2 across the cell over the switches and LOA and LOB on Metal2 across the top, so that units placed side by side share these tracks.

Ports must be labelled on Metal1, so OUTP and OUTN sit on the drains of S1 and S2. In the extracted bare unit of the 6 µm drawing S3 and S4 saw about 10 Ω more to their output port than S1 and S2, and about 19 Ω more on their gates. These were not measured again at 4 µm. In a tiled block the labels of the level above decide this. The drawing was checked in a row of three units for DRC once, which is not part of CI.
