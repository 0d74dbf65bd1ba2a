# LO generator, part 1: divider, correctors, drive stage

The LO generator makes the eight 45° phases at f_LO (432 to 864 MHz) from the complementary reference LOP/LON at twice that frequency. `div2` (doc/div2.md) gives 0°, 90°, 180° and 270°. The first corrector stage takes each divider phase on two neighbouring inputs, so its odd inputs start 45° early, and interpolates the odd phases. Each later stage takes all eight phases of the stage before. The last core stage feeds eight line buffers (`lobuf`), and the buffers drive the injection inputs of the drive stage `pc8d`, whose outputs are the LO lines. Each line carries 362.4 fF of switch gate (24 active units at 15.10 fF, `gomsizer postgain --budget` at tt).

| instance | cell | inputs | outputs |
|---|---|---|---|
| XDIV | div2 | LOP, LON | D0, D90, D180, D270 |
| XS1 | pc8 | D0, D0, D90, D90, D180, D180, D270, D270 | S1_0..S1_7 |
| XS2..XSN | pc8 | the stage before | Sn_0..Sn_7 |
| XBUF | lobuf | SN_0..SN_7 | SB_0..SB_7 |
| XDRV | pc8d | SB_0..SB_7 | LO0..LO7 |
| XDUM1, XDUM2 | pc8 | every pin on VSS | |

`log8` (cells/log8.spice) is this netlist with two unpowered dummy correctors. It has no layout yet.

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

The drive stage `pc8d` is the same circuit with an 8 µm unit, L/S 0.5 and 0.13 µm channels. Here the L-type inverters are the smaller ones, so the injection leads and the ring only shares the error between neighbours. In the exploratory runs a ring-led drive stage lost lock with the line load at ss_hot and 864 MHz.

## Corrector layout

All 32 inverters of a stage stand in one row, grouped by output in the order C, A, BL, BS. The NMOS devices sit on the VSS rail, the PMOS devices under the VDD rail, and the eight Y tracks run on Metal2 through the gap between them. `pc8d` is drawn by the same script at its own sizes.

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

## Buffers inside the correction

The plan's warning holds: a buffer after the correction would spend the whole random budget on its own. We compared two arrangements that keep the last correction at the switch gates, both with four core stages, driven by ideal divider phases (`gomsizer logen --drivers`, 12 mismatch samples each at tt and 864 MHz, and one run without mismatch at ss_hot and 864 MHz).

| arrangement | devices | lock at ss_hot, 864 MHz | phase sigma per line at tt | supply at tt |
|---|---|---|---|---|
| drive stage straight from the last `pc8` | 320 | not locked, worst line 30.8° | 0.275 to 0.689° (3 sigma 2.07°) | 26.61 mW |
| `lobuf` ahead of the drive stage | 352 | locked, worst line 0.001° | 0.476 to 0.864° (3 sigma 2.59°) | 26.98 mW |

We chose the buffers ahead of the drive stage. Without them the last 1 µm core stage cannot drive the injection inputs of the 8 µm drive stage fast enough at ss_hot, and the cascade loses lock at the top of the band. The buffers cost 32 devices and about 0.4 mW, and with 12 samples the two sigmas are not far enough apart to prefer the direct drive on matching alone. Neither arrangement meets the 1.2° target.

## Corrector model

`gomsizer logen --characterise` runs every stage alone, between a shaping `pc8` fed by ideal square waves with set errors and its real load (the next `pc8`, or the line capacitors for `pc8d`, which takes its inputs through `lobuf`). Each stage has a supply of its own, so its power is read directly. At each corner the runs are:

- two error patterns at 432 and 864 MHz, which give the stage's transfer from the eight input errors to the eight output errors (a circulant matrix, fitted by least squares),
- one pattern at 324 and 1080 MHz, for the locking range,
- three mismatch samples at 432 and 864 MHz, which give the random error that the stage adds, after the fitted transfer of its own input errors is taken off.

A run counts as locked when no line moves by more than 0.2° between the two measured periods and no line is more than 10° off. The model refuses a frequency outside the locked range and interpolates between the fitted frequencies inside it.

The prediction starts from stage 1's inputs: the divider's quadrature error, (d - 0.5) x 180° on the 90° and 270° outputs, and the 45° step of the odd inputs. It applies the transfer of each stage in turn and carries the covariance of the random errors, with each stage's own random error added. A design meets the plan when its worst residual over the three corners, both band edges and both duty-cycle ends is at most 0.15°, its random error per line is at most 1.2° at three sigma, and the correctors, buffers and drive stage draw at most 8 mW at ff_cold and 864 MHz.

No candidate meets all three limits (`gomsizer logen`, from the runs in sizing/logen_runs.json). The tool then takes the design that misses the fewest limits, and among those the one whose worst figure against its limit is least. N is held at 4 or fewer, because log8 with four core stages already holds 504 devices against the plan's budget of about 160 inverters for one mismatch sample.

| N | L/S | unit | residual | random, 3 sigma | power at ff_cold |
|---|---|---|---|---|---|
| 4 | 3 | 1 µm | 0.134° | 2.67° | 42.1 mW |
| 4 | 3 | 0.5 µm | 0.265° | 3.07° | 32.8 mW |
| 4 | 2 | 0.5 µm | 1.010° | 2.74° | 30.7 mW |
| 3 | 3 | 1 µm | 0.303° | 2.66° | 37.6 mW |

The choice is N = 4, L/S = 3 and a 1 µm unit, the only candidate whose predicted residual meets 0.15°. It misses the random target by a factor of 2.2 and the power budget by a factor of 5.3. Power is that of the four core stages and the drive stage. The drive stage alone draws 24.0 mW at ff_cold and 864 MHz, because its injection and backward-ring inverters, sized for the line load, conduct against each other during each edge. `lobuf` and `div2` (0.31 mW, doc/div2.md) add to it.

We checked two of the model's figures against a second simulation, the driver runs above, which simulate the whole chain at tt and 864 MHz. The model gives 25.76 mW for the stages it counts, and the chain draws 26.98 mW with the buffers. The model gives a random sigma of 0.58° on the output lines, and the samples give 0.48 to 0.86° per line. The model leaves out the random error of `lobuf`, because the drive stage's runs measure their input after the buffers.

## Phase-correction table

The table comes from transistor-level runs of the chosen cascade on the schematic (`gomsizer logen --cascade`), from a supply ramped from 0 V with twelve periods settled and two measured, the LO reference at each duty-cycle end. The input column is the divider's measured quadrature error, and each other column the largest error of the eight lines after that stage. The model's prediction is printed beside each run. The 52 % runs agree with the 48 % runs to 0.001°, apart from the sign of the input, so only 48 % is shown here.

| corner, f_LO | | input | stage 1 | stage 2 | stage 3 | stage 4 | drive |
|---|---|---|---|---|---|---|---|
| tt, 432 MHz | run | -3.57 | 3.52 | 0.57 | 0.32 | 0.11 | 0.10 |
| | model | -3.60 | 3.25 | 0.39 | 0.10 | 0.03 | 0.02 |
| tt, 864 MHz | run | -3.64 | 3.95 | 0.50 | 0.19 | 0.06 | 0.03 |
| | model | -3.60 | 4.37 | 0.55 | 0.14 | 0.04 | 0.02 |
| ss_hot, 432 MHz | run | -3.57 | 1.24 | 0.67 | 0.24 | 0.08 | 0.03 |
| | model | -3.60 | 1.12 | 0.54 | 0.24 | 0.11 | 0.05 |
| ss_hot, 864 MHz | run | -3.74 | 3.07 | 0.48 | 0.08 | 0.01 | 0.00 |
| | model | -3.60 | 3.64 | 0.60 | 0.10 | 0.02 | 0.00 |
| ff_cold, 432 MHz | run | -3.55 | 1.41 | 0.92 | 0.40 | 0.18 | 0.26 |
| | model | -3.60 | 1.65 | 0.86 | 0.38 | 0.19 | 0.13 |
| ff_cold, 864 MHz | run | -3.55 | 1.21 | 0.60 | 0.24 | 0.09 | 0.06 |
| | model | -3.60 | 1.19 | 0.52 | 0.20 | 0.07 | 0.04 |

The residual meets 0.15° everywhere on the schematic but at ff_cold and 432 MHz, where the drive stage raises it from 0.18° to 0.26°. Stage 1 takes its own runs with the 45° step, because that step is far outside the range in which the fitted transfer holds. Before stage 1 had runs of its own, the model put it 8 to 12 times too high at 432 MHz at ss_hot and ff_cold.

On the extracted cells (signoff's corrector benches, 48 %, from a supply ramped from 0 V with twelve periods settled) the cascade locks at every corner and band edge, and the worst line sits 0.18 to 0.35° off:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `corrector_hi`, 864 MHz | 0.233° | 0.355° | 0.228° |
| `corrector_lo`, 432 MHz | 0.176° | 0.234° | 0.228° |

The first layout of `pc8` put 41.6 fF of wiring on each output, and with it the extracted cascade did not lock at ss_hot and 864 MHz (105.6° worst line). The present layout has 22.2 to 22.4 fF (see below). The schematic netlists carry no drain areas, so the extracted rings are still slower than the schematic ones on which the model rests.

## Planted fault

`tests/faults/corrector_l_to_s.patch` draws and netlists the L-type inverter A3 of the drive stage at the S-type size, which in `pc8d` is the larger one. It is a fault on the row `corrector_phase_hi`. In signoff's fault run on the extracted cells the patched cascade puts its worst line at 4.06° at tt, 2.95° at ss_hot and 4.92° at ff_cold, so the row fails at two of the three corners and the fault is caught.

## Start-up

`gomsizer logen --startup` runs log8 on the schematic with 30 periods at a 20 ps step, at ss_hot and 864 MHz, where the drive stage is nearest the top of its locking range, with the reference at 48 %. It starts once from a supply ramped from 0 V in 2 ns with no initial state, and once with every core stage set to the ring's own latched pattern (Y0..Y3 high, Y4..Y7 low, which every node's vote holds when the injection is absent).

| start | lock | periods until every line is within 10° | worst line | drift |
|---|---|---|---|---|
| power-up | locked, phases in order | 7 | 0.051° | 0.012° |
| latched ring | locked, phases in order | 4 | 0.051° | 0.012° |

The same command writes the stored locked states of tt at both band edges (sizing/lo_states), taken at a whole number of reference periods. The start-up bench at every corner and band edge stays pending.

## One timed mismatch sample

`gomsizer logen --sample` runs the LO part of one mismatch sample (seed 1, tt, 48 %): log8 with a 362.4 fF capacitor on each line, started from the stored state, one period settled and two measured. It holds 504 device instances (div2 24, four core stages 256, lobuf 32, the drive stage 64 and the two dummies 128). Only the schematic was timed, because log8 has no layout.

| f_LO | CPU s at 5 ps | at 2.5 ps | at 10 ps | largest phase change at 2.5 / 10 ps | drift |
|---|---|---|---|---|---|
| 432 MHz | 82.6 | 137.4 | 37.5 | 0.002 / 0.011° | 0.096° |
| 864 MHz | 43.8 | 73.2 | 22.6 | 0.004 / 0.018° | 0.212° |

The average of both band edges is 63.2 CPU s against 12 s, 5.3 times the budget. The machine ran other simulations at the same time, so the figures are upper bounds. One lever was measured: a 10 ps step moves no phase by more than 0.018°, well inside 0.05°, and brings the average to 30.1 s. The dummies hold a quarter of the devices and switch nothing. At 864 MHz the sample drifts by 0.212°, above the 0.2° that mc allows, because the stored state has no mismatch and one settled period is not enough.

## Misses

- LO power: about 42 mW at ff_cold and 864 MHz against 8 mW (pending `gomsizer:lo_power`).
- Random error: 2.67° at three sigma per line from the model and 2.59° from 12 samples, against 1.2° (pending `gomsizer:lo_random`).
- Residual: 0.26° at ff_cold and 432 MHz on the schematic, and 0.18 to 0.35° on the extracted cells (pending `gomsizer:lo_residual`).
- One sample takes 63 CPU s against 12 s on the schematic, and drifts by 0.21° at 864 MHz (pending `gomsizer:mc_budget`).
- The schematic netlists of the LO cells carry no drain and source areas, while the extracted ones do, so the schematic rings run faster than the extracted ones. The model and the choice rest on schematic runs.
- The model has no random error of `lobuf`, and its stage sigmas come from three samples a point.
- log8 has no layout, so its dummy correctors are not drawn or checked (pending `gomsizer:log8_layout`, `gomsizer:check_log8`).
