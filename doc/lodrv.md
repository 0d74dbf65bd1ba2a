# lodrv: LO line drivers

`lodrv` holds the eight line drivers between the last corrector stage `pc8last` and the switch gates of `hrm6p_core`. Each line is a chain of three plain inverters, so no inverter fights another and the drivers draw only the charge they move. The chain inverts, so in `log8` line k reads node k + 4 of the last stage.

| port | direction | function |
|---|---|---|
| I0..I7 | in | nodes of the last corrector stage, I(k) taken from node k + 4 |
| O0..O7 | out | LO lines LO0..LO7 to the switch gates |
| VDD, VSS | supply | |

## Sizing

| inverter | NMOS fingers | PMOS fingers | role |
|---|---|---|---|
| first | 2 x 1 µm | 2 x 2 µm | reads the ring node, as large as the ring can carry |
| second | 4 x 3 µm | 4 x 6 µm | |
| last | 11 x 4 µm | 11 x 8 µm | 60 ps edges into the line load at ss_hot |

Every channel is 0.13 µm long. The line load is 303.8 fF: the switch gates of 24 active units and the dummies at the 4 µm switch width (243.8 fF, doc/gmunit.md) and an estimate of 60 fF for the LO tracks of `hrm6p_core`, which is not drawn yet (about 300 µm of Metal3 a line at 0.2 fF/µm).

Every finger is a device instance of its own, in the schematic and in the layout. The kit draws its length and width mismatch once per instance (2 nm of dl is 1.5 % of a 0.13 µm channel), so only separate instances average it. A longer channel does not help here, because for a stage driving a fixed load the delay grows with L as the relative dl falls with it. The extracted netlist of `lodrv` holds 272 devices, 8 lines of 17 fingers of each type, so every finger is a device of its own there too.

The first inverter reads a slow ring node. Its threshold mismatch moves the time at which it switches by σ_t = σ_Vth / slew. That shift is opposite on the rising and the falling edge, so it changes the duty cycle of the line more than the phase of its fundamental, which is the average of the two edges. The phase σ of a line comes mostly from the current factor of every inverter (dl, dw and mobility), which moves both edges the same way. The first inverter's total gate width is limited by the ring: in the exploratory runs below, a first inverter of 4 x 2 µm did not settle at ss_hot and 864 MHz within six periods.

## Bench

benches/lodrv.sp is rendered from templates/lodrv_bench.sp.j2 with the sizing. It drives the eight inputs from linear ramps at 864 MHz, each as slow as the slowest last-stage node at 864 MHz (103.5 ps from 20 to 80 %, at ss_hot, from the study below), into 303.8 fF a line, for three periods at a 5 ps step.

| figure | definition |
|---|---|
| `edge_ps` | the slowest 20 to 80 % edge, rising or falling, of the eight lines |
| `delay0_ps`..`delay7_ps` | the mean of the rising and the falling delay of each line, from its input at half supply to its output at half supply |
| `power_uw` | mean VDD power of the drivers over the last period |

| row | limit | reason |
|---|---|---|
| `lodrv_edge` | at most 60 ps | the switch-gate edge of the plan |
| `lodrv_delay0_sigma`..`lodrv_delay7_sigma` | σ at most 0.868 ps (40 samples at ss_hot, where the drivers are slowest) | the drivers' share of the 0.27° guide per quad: half its variance, 0.19° a quad, which is 0.27° or 0.868 ps a line at 864 MHz |
| `lodrv_power` | at most 3.9 mW, stretch | the plan's estimate for contention-free drivers |

With an earlier sizing (4 x 1, 4 x 3 and 8 x 4 µm) a 5 ps step moved the delays by 0.06 ps against 2 ps, at ss_hot on the schematic.

## Checks of the bench

tests/test_lodrv.py checks two figures by other means at tt, on the schematic:

- The supply against C V² f. Adding 100 fF to every line raises the supply from 8.318 to 9.348 mW, by 1.031 mW against the eight lines' 100 fF x V² x f of 0.995 mW, within the test's 5 %.
- σ_t = σ_Vth / slew of the first inverter, against 40 copies of it, each with its own fingers and mismatch, read by one ramp. σ_Vth is the switching threshold's σ from the kit's Pelgrom coefficients (3.9 mV µm for the NMOS and 2.2 mV µm for the PMOS), averaged over the fingers and taken halfway between the two devices. With a 1 ns ramp, where the threshold should dominate, the formula gives 3.43 ps and the copies 6.29 ps. At the ramp of the bench (172.5 ps) it gives 0.59 ps against 1.26 ps. The test holds the formula as a floor and within a factor of 2 at the slow ramp. The tighter bounds (1.4 at the slow ramp, 1.5 at the node's ramp) are kept as listed misses, because the current factor of each device (dl, dw and mobility) also moves the switching threshold and the edge, and the formula takes the threshold voltage alone.

## Results on the extracted cell

signoff runs the bench on the extracted `lodrv` (R and C). The figures are from `signoff run signoff/hrm6p.toml` in the CI run of commit 50f9ad7 on a clean clone.

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| `lodrv_edge` (ps) | 38.08 | 57.15 | 26.55 |
| `lodrv_power` (mW, stretch) | 8.01 | 6.44 | 9.88 |
| `lodrv_delay0_sigma`..`lodrv_delay7_sigma` (ps, 40 samples) | | 1.93 to 2.37, missed | |

The edge row holds. The delay σ misses the drivers' share by a factor of 2.2 to 2.7 (pending `hrm6p:spec:lodrv_delay*_sigma`), and the supply misses the plan's estimate. The bench's ramps are as slow as the slowest node at every corner, so at tt and ff_cold they overstate the drivers' supply. The study below gives it with the real last stage in front.

## Measured at the six points

`gomsizer lodrv --study` runs the last two corrector stages and `lodrv` into the line load with mismatch, 20 samples and one run without mismatch at each corner and band edge, on the schematic, with the reference at its worse end (48 %). The stage in front of them is a `pc8` without mismatch (`mm_ok=0` on its devices), fed by ideal phases that carry stage 1's largest error at that point in the divider's pattern (even pairs ± that error). That error was read from the cascade runs of the first design, whose stage 1 this change leaves as it was, and each record keeps the input it was given. Each run settles six periods and measures two at a 10 ps step, and no run drifts by more than 0.062° between its two periods. The HRR columns come from `gomsizer lohrr` (doc/lohrr.md) fed with each point's sampled covariance, the residual of its run without mismatch and 1 % path gain σ. The figures are from sizing/lodrv_runs.json, written by that command on the tree committed as 170e951.

| point | σ a line | σ a quad | k, k + 4 | residual | stage before the last | reaches the lines | correction | HRR3 | HRR5 | HRR3, 2.5 % of sets | HRR5, 2.5 % of sets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 432 MHz | 0.714° | 0.672° | +0.77 | 0.042° | 0.485° | 0.198° | 2.45 | 30.58 dB | 30.51 dB | 27.53 dB | 27.65 dB |
| tt, 864 MHz | 0.555° | 0.439° | +0.25 | 0.039° | 0.266° | 0.160° | 1.66 | 34.30 dB | 34.14 dB | 31.47 dB | 31.15 dB |
| ss_hot, 432 MHz | 0.595° | 0.518° | +0.52 | 0.045° | 0.371° | 0.125° | 2.96 | 33.03 dB | 32.92 dB | 30.19 dB | 29.89 dB |
| ss_hot, 864 MHz | 0.744° | 0.516° | -0.04 | 0.011° | 0.221° | 0.198° | 1.12 | 32.35 dB | 32.20 dB | 29.30 dB | 28.96 dB |
| ff_cold, 432 MHz | 1.134° | 1.119° | +0.95 | 0.131° | 0.750° | 0.543° | 1.38 | 25.55 dB | 25.55 dB | 22.24 dB | 22.29 dB |
| ff_cold, 864 MHz | 0.529° | 0.473° | +0.60 | 0.042° | 0.358° | 0.107° | 3.34 | 33.83 dB | 33.71 dB | 30.88 dB | 30.72 dB |

σ is the rms over the lines, a quad's error is the mean of lines k and k + 4, and "k, k + 4" is their correlation. "Stage before the last" is the σ at the output of the stage before the last, "reaches the lines" the part of it that a least-squares circulant fit carries to the lines, and "correction" their ratio. HRR is mean - 3σ over the full distribution. The circulant covariance of the line errors, lags 0 to 4 in deg², is:

| point | lag 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| tt, 432 MHz | 0.5105 | -0.0618 | -0.3271 | -0.0630 | 0.3931 |
| tt, 864 MHz | 0.3079 | -0.0517 | -0.0822 | -0.0590 | 0.0778 |
| ss_hot, 432 MHz | 0.3535 | -0.0523 | -0.1632 | -0.0526 | 0.1829 |
| ss_hot, 864 MHz | 0.5536 | -0.0830 | -0.0692 | -0.1140 | -0.0211 |
| ff_cold, 432 MHz | 1.2863 | -0.1018 | -1.0544 | -0.0967 | 1.2193 |
| ff_cold, 864 MHz | 0.2794 | -0.0457 | -0.1310 | -0.0472 | 0.1683 |

No point comes near 39 dB. The worst is ff_cold at 432 MHz, where the ring runs far above the injected frequency: the last two stages leave 1.12° a quad with lines k and k + 4 moving together (correlation 0.95), as the review predicted. At 864 MHz the last stage and the drivers add most of the error. At ss_hot and 864 MHz the lines are nearly uncorrelated, the stage before the last passes only 0.198° of its 0.221°, and the lines carry 0.744°, most of it from `lodrv`, whose delay σ on the extracted cell is 1.9 to 2.4 ps (0.60 to 0.74° at 864 MHz).

Without mismatch, at ff_cold and 864 MHz, the last stage draws 4.53 mW and `lodrv` 10.53 mW (at tt 2.41 and 8.40 mW, at ss_hot 1.40 and 6.62 mW). The whole LO chain draws 29.01 mW there on the schematic and 27.81 mW on the extracted cells (doc/logen.md), against the 9.27 mW that the block's 20 mW leaves.

## With the band-tracking correctors

The corrector model of doc/logen.md takes the drivers' own error from these runs: at each point, the covariance of each line's error less the error of the ring node it reads, and the drivers' supply without mismatch. With the band-tracking correctors in front, `gomsizer lodrv --study --points ff_cold:432 --runs sizing/chain_runs.json` reran the worst point (20 samples and one run without mismatch, the same deck with the band bank in band 3):

| point | σ a line | σ a quad | k, k + 4 | residual | stage before the last | reaches the lines | correction | HRR3 | HRR5 |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold, 432 MHz, band 3 | 0.547° | 0.517° | +0.78 | 0.069° | 0.442° | 0.264° | 1.68 | 33.01 dB | 32.87 dB |

Band tracking takes the worst point from 25.55 to 32.87 dB. The ring nodes still rise in 209.3 ps there, and the drivers keep most of the line error. The model gives 0.611° a line and 32.98 dB for this chain, against 0.547° and 32.81 dB from its own samples at the model's 10000 draws (tests/test_logen_runs.py).

## What limits the drivers, and the next step

The drivers cannot come within their share at the power the block leaves. Their share of the quad guide is 0.868 ps a line, and the extracted chain gives 1.9 to 2.4 ps at ss_hot while drawing 10.5 mW at ff_cold, more than the whole LO budget. The edge row sets the last inverter's size, the ring sets the first inverter's, and between them the first inverter, two 1 µm fingers, drives a second inverter six times its width. Its slow output and its own current mismatch then dominate the delay σ, and a larger first inverter stopped the extracted last stage from locking at ss_hot and 864 MHz.

The next step is the last stage. A larger, band-tracking last stage can carry a first driver inverter of 4 x 1 µm or more (four 1 µm fingers with a second inverter of 4 x 3 µm and a last of 8 x 4 µm gave 0.88 to 1.37 ps at ss_hot on the schematic, from a 115 ps node edge), and the chain can then taper by about 3 a stage with more fingers in every inverter. The edge limit should be reconsidered against the switch quad's need, because each picosecond of edge at ss_hot costs supply at ff_cold, and the line load (303.8 fF, 60 fF of it the estimate for the core's tracks) should be measured on a drawn `hrm6p_core`.

## Layout

layout/lodrv.py draws every finger as an ng = 1 device in a column of its own, with the NMOS on the VSS rail and the PMOS under the VDD rail, using the corrector layout's helpers. The inner nodes run on Metal2 in the gap, and each output on a 1 µm Metal2 track across the last inverter's fingers. A VSS shield stands between neighbouring lines and a dummy column closes each end of the row, so the eight lines are shifted copies of one another. I0..I7 and O0..O7 are Metal2 pins on their tracks.

The cell is 143.56 x 18.5 µm (2655.9 µm²). Extracted with R and C (signoff's pex, summed over each net and its pieces) it puts 2.89 to 2.90 fF of wiring on each input and 43.50 fF on each output. Most of the output's share is inside the devices, drain strips beside source strips, and the gate strap beside the drain strap. The extracted netlist holds 272 devices, each with the width of one finger and no `m`, `ng` or `nf`. tests/test_lodrv_layout.py checks the device count and sizes of every line against the netlist and that the eight lines are identical.

## Levers tried

The sizes above come from exploratory transients of the last two stages and a driver chain, written outside the tool and not kept in the repository: a `pc8` without mismatch fed by ideal phases, then two `pc8` stages, then the chain into a line capacitor, on the schematic at a 5 ps step.

With mismatch on the drivers only, 10 samples at tt and 864 MHz into 240 fF (the load before the line load took the wiring estimate and the 4 µm switch):

| chain, NMOS fingers | devices a line | σ a line | σ a quad | 20 to 80 % rise at ss_hot | supply at tt |
|---|---|---|---|---|---|
| 2 x 1.5, 2 x 4, 4 x 6 µm | 16 | 0.311° | 0.212° | 58.5 ps | 5.54 mW |
| 4 x 1, 2 x 4, 4 x 6 µm | 20 | 0.297° | 0.199° | 57.9 ps | 5.58 mW |
| 4 x 1, 4 x 2, 8 x 3 µm | 32 | 0.231° | 0.150° | 58.4 ps | 5.58 mW |
| 4 x 1, 4 x 3, 12 x 3 µm | 40 | 0.234° | 0.152° | 48.2 ps | 7.04 mW |
| 4 x 2, 2 x 5, 4 x 6 µm | 20 | 0.246° | 0.165° | not settled in six periods | 5.92 mW |

Splitting the same widths into more fingers helped most, because the length mismatch averages only over instances. A larger first inverter helped too, but its load kept the last stage from settling at ss_hot and 864 MHz. Two-inverter chains (2 x 2 µm, then 2 x 6 or 4 x 4 µm) gave 93 and 80 ps edges at ss_hot, and a four-inverter chain gave 52 ps for 5.67 mW.

The chain with a 4 x 1 µm first inverter locked on the schematic at ss_hot and 864 MHz, but on the extracted cells the last stage did not (35° on its worst node, signoff's `corrector_hi` bench). The first inverter was therefore cut to 2 x 1 µm, the gate load that the first design's line buffers put on the last stage, and the second and last inverters were widened to keep the edge at the line load plus the extracted output wiring (336 fF). With ten 4 µm fingers in the last inverter the schematic gave 59.1 ps at ss_hot for 10.3 mW at ff_cold, and we took eleven for margin. The edge row at ss_hot sets the drivers' size, and their supply then grows with it.
