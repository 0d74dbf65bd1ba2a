# LO generator: divider and correctors

The LO generator makes the eight 45° phases at f_LO (432 to 864 MHz) from the complementary reference LOP/LON at twice that frequency. `div2` (doc/div2.md) gives 0°, 90°, 180° and 270°. The first corrector stage takes each divider phase on two neighbouring inputs, so its odd inputs start 45° early, and interpolates the odd phases. Each later stage takes all eight phases of the stage before. The last stage is the cell `pc8last`, which has the sizes of `pc8` and a name of its own, so that a planted fault can change it alone. The line drivers `lodrv` (doc/lodrv.md) take its eight nodes to the LO lines. Each line carries 303.8 fF: 243.8 fF of switch gate at the 4 µm switch width (`gomsizer postgain --budget` at tt, doc/gmunit.md) and an estimate of 60 fF for the LO tracks of `hrm6p_core`, which is not drawn yet (about 300 µm of Metal3 a line at 0.2 fF/µm).

| instance | cell | inputs | outputs |
|---|---|---|---|
| XDIV | div2 | LOP, LON | D0, D90, D180, D270 |
| XS1 | pc8 | D0, D0, D90, D90, D180, D180, D270, D270 | S1_0..S1_7 |
| XS2..XS(N-1) | pc8 | the stage before | Sn_0..Sn_7 |
| XSN | pc8last | the stage before | SN_0..SN_7 |
| XDRV | lodrv | SN_4..SN_7, SN_0..SN_3 | LO0..LO7 |
| XDUM1, XDUM2 | pc8 | every pin on VSS | |

Each driver chain has three inverters, so line k reads node k + 4 of the last stage. `log8` (cells/log8.spice) is this netlist with two unpowered dummy correctors. It has no layout yet.

## Corrector stage

A stage holds 32 inverters, four on each output node Y(k). The inputs X(k) are the eight phases of the stage before.

| set | inverter | from | to | type |
|---|---|---|---|---|
| A, interpolation | A(k) | Y(k) | Y(k+5) | L |
| B, natural-frequency suppression | BL(k), latch | Y(k) | Y(k+4) | L |
| B | BS(k), backward ring | Y(k) | Y(k+3) | S |
| C, injection and cascade | C(k) | X(k+4) | Y(k) | S |

Each inverter drives its output 180° plus one stage delay after its input, so A(k) carries phase k forward by 45° and the ring of A inverters closes after eight steps. The latches hold Y(k) and Y(k+4) in opposition, and the weaker backward ring pulls against the rotation. The structure and the channel length below come from exploratory transients of a cascade netlist of the same structure, written outside the tool and not kept in the repository. In them a ring without the backward set, or with it as strong as the forward ring, either ran at its own frequency at the ends of the band or settled into a wrong mode. L/S is the width ratio of the two types, and the S-type NMOS width is the unit. PMOS are twice the NMOS width.

The tool chooses N, L/S and the unit of the core stages `pc8` from three candidates (L/S 2 with a 0.5 µm unit, L/S 3 with 0.5 µm, L/S 3 with 1 µm), all at a 0.16 µm channel. In the exploratory runs at L/S 3 a 0.13 µm channel lost lock at ff_cold and 432 MHz and a 0.20 µm channel at ss_hot and 864 MHz, so 0.16 µm sits between the two.

## Corrector layout

All 32 inverters of a stage stand in one row, grouped by output in the order C, A, BL, BS. The NMOS devices sit on the VSS rail, the PMOS devices under the VDD rail, and the eight Y tracks run on Metal2 through the gap between them. `pc8last` is drawn by the same script under its own name.

- Every track runs the full width of the row, so each phase sees the same length and the same two neighbours. A VSS track outside Y0 and outside Y7 stands in for the missing neighbour.
- The tracks are 0.6 µm apart. A wider space lengthens every drain strap by more than it saves in track coupling.
- Each gate crosses the gap on a Metal3 riser between two Metal2 pads, and Metal1 stays at the gate contacts. A Metal1 gate strap beside the drain strap added about 3 fF of input-to-output coupling per phase pair.
- Drain straps end 0.3 µm inside the devices, because over the channel they only narrow the space to the next source strip.

The extracted wiring of `pc8` (signoff pex, rc) is:

| net | wiring |
|---|---|
| Y0..Y7 | 22.2 to 22.4 fF, spread 0.9 % |
| X0..X7 | 1.9 to 2.1 fF |
| cell | 139.4 fF, 35.75 x 21.79 µm |

The rest of each Y net is mostly the drain strips and source strips inside the devices, about 9 fF to VDD and VSS, and the coupling to the two neighbouring tracks, about 8 fF. The end columns leave Y4 and Y7 about 0.2 fF below the others.

## Drive stage of the first design

The first design drove the lines from a contention stage `pc8d` (an 8 µm corrector with L/S 0.5) behind line buffers `lobuf`. Its model put 24.0 mW of the 42.1 mW at ff_cold and 864 MHz in that stage, because its injection and backward-ring inverters conducted against each other on every edge, and 12 samples of the whole chain gave 2.59° at three sigma per line. Both cells are gone. The line drivers that replace them are described in doc/lodrv.md, and the runs of the first design are kept in git history only.

## Corrector model

`gomsizer logen --characterise` runs every stage alone, between a shaping `pc8` fed by ideal square waves with set errors and the next `pc8` as its load. Each stage has a supply of its own, so its power is read directly. At each corner the runs are:

- two error patterns at 432 and 864 MHz, which give the stage's transfer from the eight input errors to the eight output errors (a circulant matrix, fitted by least squares),
- one pattern at 324 and 1080 MHz, for the locking range,
- three mismatch samples at 432 and 864 MHz, which give the random error that the stage adds, after the fitted transfer of its own input errors is taken off.

A run counts as locked when no line moves by more than 0.2° between the two measured periods and no line is more than 10° off. The model refuses a frequency outside the locked range and interpolates between the fitted frequencies inside it.

The prediction starts from stage 1's inputs: the divider's quadrature error, (d - 0.5) x 180° on the 90° and 270° outputs, and the 45° step of the odd inputs. It applies the transfer of each stage in turn and carries the covariance of the random errors, with each stage's own random error added. The last stage has the core stage's sizes and is read from its runs, and the line drivers correct nothing, so the model's last stage gives the lines. The model's limits are a worst residual of 0.15° over the three corners, both band edges and both duty-cycle ends, 1.2° at three sigma per line, and the LO's 9.27 mW at ff_cold and 864 MHz (the row `lo_power`) for the correctors that it counts.

No candidate meets all three (`gomsizer logen`, from the runs in sizing/logen_runs.json). N is held at 4 or fewer, for the device budget of one mismatch sample.

| N | L/S | unit | residual | random, 3 sigma | correctors at ff_cold |
|---|---|---|---|---|---|
| 4 | 3 | 1 µm | 0.197° | 3.78° | 18.17 mW |
| 3 | 3 | 1 µm | 0.387° | 3.77° | 13.63 mW |
| 4 | 3 | 0.5 µm | 0.386° | 4.49° | 8.88 mW |
| 3 | 3 | 0.5 µm | 0.822° | 4.47° | 6.66 mW |
| 4 | 2 | 0.5 µm | 2.356° | 3.81° | 6.73 mW |

Without the drive stage, which corrected once more, every residual and random figure is larger than the first design's model gave. The tool's rule takes the design that misses the fewest limits, and that is now N = 3, L/S = 3 with a 0.5 µm unit, which meets only the power limit. We keep the committed N = 4, L/S = 3 with a 1 µm unit, which has the least residual and the least random error of the 0.5 and 1 µm candidates at four stages. The rule weighs a missed power limit like a missed HRR limit, so it cannot choose between these designs, and the choice moves to the band-tracking correctors, which are judged by HRR from the sampled covariance (doc/lohrr.md). tests/test_logen_runs.py keeps the committed-design check as a listed miss.

The model's random sigma of one stage and its power are checked against the mismatch study of doc/lodrv.md, a second simulation in which one `pc8` with mismatch follows a stage without it (tests/test_logen_runs.py).

## Phase-correction table

The table comes from transistor-level runs of the committed cascade on the schematic (`gomsizer logen --cascade`): `div2`, four corrector stages and `lodrv` into 303.8 fF a line, from a supply ramped from 0 V with twelve periods settled and two measured, the LO reference at each duty-cycle end. The input column is the divider's measured quadrature error, each stage column the largest error of its eight nodes, and the last column that of the lines. The model's prediction is printed beside each run, and the drivers take the last stage's error to the lines in it. The 52 % runs agree with the 48 % runs to 0.001°, apart from the sign of the input, so only 48 % is shown. The supply is that of the whole chain.

| corner, f_LO | | input | stage 1 | stage 2 | stage 3 | stage 4 | lines | supply |
|---|---|---|---|---|---|---|---|---|
| tt, 432 MHz | run | -3.57 | 3.52 | 0.57 | 0.32 | 0.11 | 0.17 | 15.11 mW |
| | model | -3.60 | 3.25 | 0.39 | 0.10 | 0.03 | 0.03 | |
| tt, 864 MHz | run | -3.64 | 3.95 | 0.50 | 0.19 | 0.06 | 0.07 | 18.23 mW |
| | model | -3.60 | 4.37 | 0.55 | 0.14 | 0.04 | 0.04 | |
| ss_hot, 432 MHz | run | -3.57 | 1.24 | 0.67 | 0.24 | 0.08 | 0.09 | 8.36 mW |
| | model | -3.60 | 1.12 | 0.54 | 0.24 | 0.11 | 0.11 | |
| ss_hot, 864 MHz | run | -3.74 | 3.07 | 0.48 | 0.08 | 0.01 | 0.01 | 12.28 mW |
| | model | -3.60 | 3.64 | 0.60 | 0.10 | 0.02 | 0.02 | |
| ff_cold, 432 MHz | run | -3.55 | 1.41 | 0.92 | 0.40 | 0.18 | 0.38 | 27.71 mW |
| | model | -3.60 | 1.66 | 0.86 | 0.38 | 0.19 | 0.19 | |
| ff_cold, 864 MHz | run | -3.55 | 1.19 | 0.59 | 0.24 | 0.09 | 0.12 | 29.01 mW |
| | model | -3.60 | 1.19 | 0.52 | 0.20 | 0.07 | 0.07 | |

The residual meets 0.15° on the schematic everywhere but at tt and ff_cold at 432 MHz. There the drivers add to the last stage's error (0.11° to 0.17° and 0.18° to 0.38°), because the ring nodes are slow at 432 MHz (200 ps from 20 to 80 %, doc/lodrv.md) and unlike in shape, so identical first inverters switch them at different points. Stage 1 takes its own runs with the 45° step, because that step is far outside the range in which the fitted transfer holds.

On the extracted cells (signoff's corrector benches, 48 %, from a supply ramped from 0 V with twelve periods settled, `signoff run signoff/hrm6p.toml` in the CI run of commit 50f9ad7) the cascade locks at every corner and band edge:

| bench | | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `corrector_hi`, 864 MHz | worst line | 0.202° | 0.117° | 0.148° |
| | supply | 17.84 mW | 12.46 mW | 27.81 mW |
| `corrector_lo`, 432 MHz | worst line | 0.130° | 0.209° | 0.250° |
| | supply | 14.49 mW | 8.15 mW | 26.01 mW |

The row `lo_power` fails at 27.81 mW against 9.27 mW (pending `hrm6p:spec:lo_power`). The first layout of `pc8` put 41.6 fF of wiring on each output, and with it the extracted cascade did not lock at ss_hot and 864 MHz. The present layout has 22.2 to 22.4 fF (see the corrector layout above). With a 4 x 1 µm first inverter in `lodrv` the extracted last stage did not lock at ss_hot and 864 MHz either (doc/lodrv.md).

## Planted fault

`tests/faults/corrector_l_to_s.patch` draws and netlists the L-type inverter A3 of the last stage `pc8last` at the S-type size, a third of its width. It is a fault on the row `corrector_phase_hi`. In signoff's fault run on the extracted cells (CI run of commit 50f9ad7) the patched cascade puts its worst line at 15.8 to 18.6° over the three corners, against 3.6°, so the fault is caught at every corner.

## Start-up

`gomsizer logen --startup` runs log8 on the schematic with 30 periods at a 20 ps step, at ss_hot and 864 MHz, where the last stage carries the drivers nearest the top of its locking range, with the reference at 48 %. It starts once from a supply ramped from 0 V in 2 ns with no initial state, and once with every core stage set to the ring's own latched pattern (Y0..Y3 high, Y4..Y7 low, which every node's vote holds when the injection is absent).

| start | lock | periods until every line is within 10° | worst line | drift |
|---|---|---|---|---|
| power-up | locked, phases in order | 5 | 0.107° | 0.025° |
| latched ring | locked, phases in order | 2 | 0.107° | 0.025° |

The same command writes the stored locked states of tt at both band edges (sizing/lo_states), taken at a whole number of reference periods. The start-up bench at every corner and band edge stays pending.

## One timed mismatch sample

`gomsizer logen --sample` runs the LO part of one mismatch sample (seed 1, tt, 48 %): log8 with a 303.8 fF capacitor on each line, started from the stored state, one period settled and two measured. It holds 680 device instances (div2 24, three `pc8` 192, `pc8last` 64, `lodrv` 272 and the two dummies 128). Only the schematic was timed, because log8 has no layout.

| f_LO | CPU s at 5 ps | at 2.5 ps | at 10 ps | largest phase change at 2.5 / 10 ps | drift |
|---|---|---|---|---|---|
| 432 MHz | 53.5 | 109.5 | 33.9 | 0.004 / 0.029° | 0.181° |
| 864 MHz | 27.4 | 47.0 | 24.9 | 0.006 / 0.034° | 0.383° |

The average of both band edges is 40.5 CPU s at 5 ps and 29.4 s at 10 ps, against 12 s. Another simulation ran on the machine at the same time, so the figures are upper bounds. A 10 ps step moves no phase by more than 0.034°, inside 0.05°. The dummies hold a fifth of the devices and switch nothing. At 864 MHz the sample drifts by 0.383°, above the 0.2° that mc allows, because the stored state has no mismatch and one settled period is not enough.

## Misses

- LO power: 27.81 mW at ff_cold and 864 MHz on the extracted cells against 9.27 mW (pending `hrm6p:spec:lo_power`, `gomsizer:lo_power`).
- Random error: HRR mean - 3σ of 25.6 to 34.3 dB from the line errors of the last two stages and the drivers, against 39 dB (doc/lodrv.md, pending `gomsizer:lo_random`).
- Residual: 0.38° at ff_cold and 432 MHz on the schematic, and 0.12 to 0.25° on the extracted cells (pending `gomsizer:lo_residual`).
- The chooser's rule of fewest missed limits no longer picks the committed design (tests/test_logen_runs.py keeps that check as a listed miss).
- One sample takes 40.5 CPU s against 12 s on the schematic, and drifts by 0.38° at 864 MHz (pending `gomsizer:mc_budget`).
- The extracted cells add wiring to every ring node, so the extracted rings run slower than the schematic ones. The model and the choice rest on schematic runs.
- The model's stage sigmas come from three samples a point. At ff_cold and 432 MHz the model gives 1.237° a stage against 0.750° from the study's 20 samples (a listed miss in tests/test_logen_runs.py).
- log8 has no layout, so its dummy correctors are not drawn or checked (pending `gomsizer:log8_layout`, `gomsizer:check_log8`).
