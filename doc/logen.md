# LO generator: divider and correctors

The LO generator makes the eight 45° phases at f_LO (432 to 864 MHz) from the complementary reference LOP/LON at twice that frequency. `div2` (doc/div2.md) gives 0°, 90°, 180° and 270°. The first corrector stage takes each divider phase on two neighbouring inputs, so its odd inputs start 45° early, and interpolates the odd phases. Each later stage takes all eight phases of the stage before. The last stages of the cascade use the cell `pc8last`, which may be larger than `pc8` and has a name of its own, so that a planted fault can change it alone. The line drivers `lodrv` (doc/lodrv.md) take the eight nodes of the last stage to the LO lines. Each line carries 303.8 fF: 243.8 fF of switch gate at the 4 µm switch width (`gomsizer postgain --budget` at tt, doc/gmunit.md) and an estimate of 60 fF for the LO tracks of `hrm6p_core`, which is not drawn yet (about 300 µm of Metal3 a line at 0.2 fF/µm).

Every corrector stage carries a band bank, switched capacitors on its eight ring nodes, selected by BAND0 and BAND1 from the band table. The chosen cascade has four stages of L/S 3 with a 1 µm unit, the last one `pc8last` at the same size.

| instance | cell | inputs | outputs |
|---|---|---|---|
| XDIV | div2 | LOP, LON | D0, D90, D180, D270 |
| XS1 | pc8 | D0, D0, D90, D90, D180, D180, D270, D270; BAND0, BAND1 | S1_0..S1_7 |
| XS2..XS(N-m) | pc8 | the stage before; BAND0, BAND1 | Sn_0..Sn_7 |
| XS(N-m+1)..XSN | pc8last | the stage before; BAND0, BAND1 | Sn_0..Sn_7 |
| XDRV | lodrv | SN_4..SN_7, SN_0..SN_3 | LO0..LO7 |
| XDUM1, XDUM2 | pc8 | every pin on VSS | |

m is `large_stages` in the sizing file (1 now). Each driver chain has three inverters, so line k reads node k + 4 of the last stage. `log8` (cells/log8.spice) is this netlist with two unpowered dummy correctors and the ports LOP, LON, BAND0, BAND1, LO0..LO7, VDD and VSS. It has no layout yet.

## Corrector stage

A stage holds 32 inverters, four on each output node Y(k). The inputs X(k) are the eight phases of the stage before.

| set | inverter | from | to | type |
|---|---|---|---|---|
| A, interpolation | A(k) | Y(k) | Y(k+5) | L |
| B, natural-frequency suppression | BL(k), latch | Y(k) | Y(k+4) | L |
| B | BS(k), backward ring | Y(k) | Y(k+3) | S |
| C, injection and cascade | C(k) | X(k+4) | Y(k) | S |

Each inverter drives its output 180° plus one stage delay after its input, so A(k) carries phase k forward by 45° and the ring of A inverters closes after eight steps. The latches hold Y(k) and Y(k+4) in opposition, and the weaker backward ring pulls against the rotation. The structure and the channel length below come from exploratory transients of a cascade netlist of the same structure, written outside the tool and not kept in the repository. In them a ring without the backward set, or with it as strong as the forward ring, either ran at its own frequency at the ends of the band or settled into a wrong mode. L/S is the width ratio of the two types, and the S-type NMOS width is the unit. PMOS are twice the NMOS width. Every channel is 0.16 µm long: in the exploratory runs at L/S 3 a 0.13 µm channel lost lock at ff_cold and 432 MHz and a 0.20 µm channel at ss_hot and 864 MHz.

## Band bank and band table

Bit b of the bank puts a cmim capacitor of 2^b x 17 fF on every ring node through an NMOS switch of 2^b x 1 µm (L 0.13 µm) to VSS. The switch sits on the plate away from the node, so an open switch leaves only its small drain capacitance in series with the capacitor. Band n sets BAND1 BAND0 to n in binary and adds n x 17 fF to each node. Both sizes scale with the stage's unit, so every band keeps its frequency at any unit. The band switches and capacitors carry the kit's mismatch like every other device.

A free-running pair of 1 µm stages, each injecting the other through its C set, runs at these frequencies on the schematic (probe runs of 30 ns at a 5 ps step, not kept):

| band | added a node | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 0 | 758.2 MHz | 517.1 MHz | 1048.7 MHz |
| 1 | 17 fF | 638.4 MHz | 426.4 MHz | 910.6 MHz |
| 2 | 34 fF | 550.6 MHz | 361.9 MHz | 804.6 MHz |
| 3 | 51 fF | 484.1 MHz | 312.9 MHz | 720.6 MHz |

Without a bank the same pair runs at 782.0 MHz at tt, so the open switches cost band 0 about 3 %. A node holds about 81 fF of its own, which the frequencies with ideal capacitors in the same probe gave (782.0, 523.7 and 394.0 MHz with 0, 40 and 80 fF). The band table puts each boundary at the geometric mean of the tt frequencies of its two bands, so each band's ring runs near the injected frequency at tt:

| band | BAND1 | BAND0 | f_LO from | to |
|---|---|---|---|---|
| 3 | 1 | 1 | 432 MHz | 516 MHz |
| 2 | 1 | 0 | 516 MHz | 593 MHz |
| 1 | 0 | 1 | 593 MHz | 695 MHz |
| 0 | 0 | 0 | 695 MHz | 864 MHz |

The table is a function of f_LO alone and is never trimmed per chip. `gomsizer logen` prints it, and `logen.band_for` refuses an f_LO outside 432 to 864 MHz and a table with a gap or an overlap between bands. The bands overlap in their locking ranges: at every boundary both bands lock at ss_hot and ff_cold in the stage runs, the cascade runs and the bands bench below.

We compared two mechanisms at ff_cold and 432 MHz in band 3, the point where the ring runs furthest from the injected frequency, with stage runs of a 1 µm stage (two error patterns and 20 mismatch samples each, `gomsizer logen`, runs in sizing/logen_runs.json):

| mechanism | σ added by the stage | share of an input error passed on | stage supply | devices a stage |
|---|---|---|---|---|
| switched capacitors (the bank above) | 0.402° | 0.407 | 4.87 mW | 32 |
| switched strength (the A and B sets on a header and a footer, bit b adds 2^b more, base 9 µm and 4.5 µm) | 0.413° | 0.772 | 2.23 mW | 10 |

The switched strength was sized for the same band-3 frequency at tt (480 MHz). It draws half the supply at this point, because the header and footer limit the current of the ring's contending inverters. It passes on almost twice as much of an input error, though, and its random error is no smaller. In band 0, where the LO power is judged, both mechanisms run at full strength and draw the same. We chose the switched capacitors for their correction. Their 32 devices a stage weigh on the device budget below.

## Corrector layout

All 32 inverters of a stage stand in one row, grouped by output in the order C, A, BL, BS. The NMOS devices sit on the VSS rail, the PMOS devices under the VDD rail, and the eight Y tracks run on Metal2 through the gap between them. `pc8last` is drawn by the same script under its own name.

- Every track runs the full width of the row, so each phase sees the same length and the same two neighbours. A VSS track outside Y0 and outside Y7 stands in for the missing neighbour.
- The tracks are 0.6 µm apart. A wider space lengthens every drain strap by more than it saves in track coupling.
- Each gate crosses the gap on a Metal3 riser between two Metal2 pads, and Metal1 stays at the gate contacts. A Metal1 gate strap beside the drain strap added about 3 fF of input-to-output coupling per phase pair.
- Drain straps end 0.3 µm inside the devices, because over the channel they only narrow the space to the next source strip.
- The bank has one column a ring node, in track order, every column alike (6.3 µm pitch). The switches stand in a row under the VSS rail, their gates on Metal2 band lines. The bit-1 capacitor sits over its switch and the bit-0 capacitor over the NMOS row. Each node rises from its track between two gate risers to a TopMetal1 strap of the same length over both top plates.

The bank is wider than the inverter row, so the tracks run about 12 µm further to reach the outer columns. The extracted wiring of `pc8` (signoff pex, rc) is:

| net | wiring |
|---|---|
| Y0..Y7 | 27.2 to 28.0 fF, spread 2.9 % |
| X0..X7 | 2.1 to 2.3 fF |
| BAND0, BAND1 | 8.6 and 8.4 fF |
| cell | 50.88 x 26.485 µm (1347.6 µm²) |

Without the bank the Y nets held 22.2 to 22.4 fF. Most of the increase is coupling between neighbouring tracks over the longer row, about 1.5 fF a net. Each node's coupling to its own bank plates is 0.3 to 0.6 fF.

## Corrector model

`gomsizer logen --characterise` runs every stage alone, between a shaping stage fed by ideal square waves with set errors and a following stage as its load, all three of the candidate's size and in the same band. The stage has a supply of its own, so its power is read directly. Each run settles four periods and measures two at a 10 ps step. The candidates are L/S 3 with a 1 µm and a 2 µm unit. For each unit the runs are:

- at the six points (tt, ss_hot and ff_cold at 432 MHz in band 3 and at 864 MHz in band 0): two error patterns, which give the stage's transfer from the eight input errors to the eight output errors (a circulant matrix, fitted by least squares), one run with the divider's 45° step on the odd inputs for stage 1, and 20 mismatch samples, which give the random error that the stage adds after the fitted transfer of its own input errors is taken off,
- at every band boundary in both bands, at ss_hot and ff_cold: the two error patterns, for lock and the transfer.

A run counts as locked when no line moves by more than 0.2° between the two measured periods and no line is more than 10° off. The fit refuses a point with fewer than 20 mismatch samples, and the model refuses a sigma that rests on fewer. All 324 runs locked.

The prediction starts from stage 1's inputs: the divider's quadrature error, (d - 0.5) x 180° on the 90° and 270° outputs, and the 45° step of the odd inputs. It applies the transfer of each stage in turn, each stage at its own unit, and carries the covariance of the random errors, with each stage's own random error added. That gives each stage's share of the output variance after the correction of every stage behind it, so the random budget is split over the stages by their measured downstream correction. The line drivers add their own covariance and power, taken from the line-driver study at each point (doc/lodrv.md, 20 samples a point): the line error less the error of the ring node it reads. The HRR measure at each of the six points is HRR3 and HRR5 mean - 3σ from `lohrr.hrr_from_covariance` with that covariance, the predicted systematic error of each line at the worse duty-cycle end and 1 % path gain σ (10000 draws).

The choice covers N from 2 to 4 and the unit of every stage, with units that never shrink along the cascade and at most two sizes (`pc8` and `pc8last`). It takes the least LO power at ff_cold and 864 MHz (stages and drivers) among the designs with an HRR measure of at least 39 dB at all six points and a residual of at most 0.15° at both duty-cycle ends, within the 9.27 mW that the block leaves the LO (row `lo_power`). Where none qualifies it takes the nearest: among the designs that meet the residual, the least power within 0.25 dB of the highest HRR measure. A quarter dB is well inside the model's own spread, since 20 samples leave each stage σ about 16 % uncertain.

## Choice

No candidate meets the HRR measure, and none comes near the power (`gomsizer logen`, from sizing/logen_runs.json and sizing/lodrv_runs.json). The power is that of the corrector stages and the drivers at ff_cold and 864 MHz in band 0:

| N | units | HRR measure, worst point | residual | power |
|---|---|---|---|---|
| 2 | 1/1 µm | 29.71 dB | 1.283° | 19.56 mW |
| 3 | 1/1/1 µm | 31.89 dB | 0.327° | 24.07 mW |
| 3 | 1/1/2 µm | 31.98 dB | 0.338° | 28.84 mW |
| 4 | 1/1/1/1 µm | 31.94 dB | 0.108° | 28.59 mW |
| 4 | 1/1/1/2 µm | 32.05 dB | 0.117° | 33.35 mW |
| 4 | 1/1/2/2 µm | 32.05 dB | 0.126° | 38.11 mW |
| 4 | 2/2/2/2 µm | 32.05 dB | 0.111° | 47.64 mW |

The rows above are the trade-off that the candidates span (each is beaten by no other on both the HRR measure and power), and the largest design. The nearest design is the committed one, N = 4, L/S 3 and a 1 µm unit in every stage: it meets the residual at 0.108°, and every larger design gains at most 0.11 dB for 4.8 mW or more. The figures at the six points, at the worse duty-cycle end, are:

| corner | f_LO | band | σ a line | σ a quad | HRR3 | HRR5 | residual | drivers' share of the line variance |
|---|---|---|---|---|---|---|---|---|
| tt | 432 MHz | 3 | 0.469° | 0.355° | 35.66 dB | 35.34 dB | 0.108° | 0.63 |
| tt | 864 MHz | 0 | 0.542° | 0.377° | 34.89 dB | 34.79 dB | 0.040° | 0.81 |
| ss_hot | 432 MHz | 3 | 0.484° | 0.339° | 35.93 dB | 35.84 dB | 0.091° | 0.77 |
| ss_hot | 864 MHz | 0 | 0.760° | 0.504° | 32.06 dB | 31.94 dB | 0.004° | 0.91 |
| ff_cold | 432 MHz | 3 | 0.613° | 0.507° | 33.17 dB | 32.88 dB | 0.071° | 0.59 |
| ff_cold | 864 MHz | 0 | 0.468° | 0.339° | 36.16 dB | 35.94 dB | 0.043° | 0.60 |

The drivers carry 59 to 91 % of the line variance, and the last stage nearly all of the rest (9 to 38 %); stages 1 and 2 carry under 1 %. With the drivers' own error left out, the same model gives the correctors alone 38.44 dB at their worst point (ff_cold, 432 MHz) for four 1 µm stages and 39.74 dB with a 2 µm last stage (33.35 mW), so band tracking brings the corrector chain to the HRR measure and the drivers keep the LO from it. The drivers' figures in the model come from the line-driver study, which ran them behind the corrector stages of the first design, without a band bank. The chain check below compares them with the present chain at one point.

The LO power misses by a factor of three. At ff_cold and 864 MHz each 1 µm stage draws 4.51 mW, most of it in the contention of its L-type and S-type inverters, which does not fall with frequency (the free-running pair above drew 8.80 mW in every band), and the drivers draw 10.53 mW. Four stages and the drivers alone take 28.59 mW of the 9.27 mW that the block's 20 mW leaves after the 9.73 mW of the paths. This is the second of the three recorded attempts that the plan asks for before a row may stand unmet. Its best figures are an HRR measure of 31.94 dB against 39 dB and 28.59 mW against 9.27 mW (model), with the residual met at the six points.

## Phase-correction tables

The tables come from transistor-level runs of the committed cascade on the schematic (`gomsizer logen --cascade`): `div2`, four corrector stages and `lodrv` into 303.8 fF a line, in the band that the run names, from a supply ramped from 0 V with twelve periods settled and two measured at a 5 ps step. The input column is the divider's measured quadrature error, each stage column the largest error of its eight nodes, and the last column that of the lines. The model's prediction is printed beside each run at the six points, and the drivers take the last stage's error to the lines in it. The 52 % runs agree with the 48 % runs to 0.0001° apart from the sign of the input, so only 48 % is shown. The supply is that of the whole chain.

| corner, f_LO, band | | input | stage 1 | stage 2 | stage 3 | stage 4 | lines | supply |
|---|---|---|---|---|---|---|---|---|
| tt, 432 MHz, 3 | run | -3.61 | 2.64 | 0.97 | 0.19 | 0.06 | 0.10 | 13.99 mW |
| | model | -3.60 | 2.53 | 0.89 | 0.31 | 0.11 | 0.11 | |
| tt, 864 MHz, 0 | run | -3.64 | 4.11 | 0.63 | 0.15 | 0.05 | 0.08 | 18.26 mW |
| | model | -3.60 | 4.62 | 0.61 | 0.17 | 0.04 | 0.04 | |
| ss_hot, 432 MHz, 3 | run | -3.61 | 4.89 | 1.20 | 0.32 | 0.09 | 0.12 | 8.57 mW |
| | model | -3.60 | 5.37 | 1.28 | 0.33 | 0.09 | 0.09 | |
| ss_hot, 864 MHz, 0 | run | -3.73 | 2.78 | 0.33 | 0.04 | 0.00 | 0.00 | 12.43 mW |
| | model | -3.60 | 3.13 | 0.32 | 0.04 | 0.00 | 0.00 | |
| ff_cold, 432 MHz, 3 | run | -3.58 | 2.98 | 0.89 | 0.25 | 0.09 | 0.14 | 24.98 mW |
| | model | -3.60 | 2.80 | 0.68 | 0.24 | 0.07 | 0.07 | |
| ff_cold, 864 MHz, 0 | run | -3.56 | 1.43 | 0.66 | 0.23 | 0.08 | 0.10 | 28.87 mW |
| | model | -3.60 | 1.32 | 0.47 | 0.15 | 0.04 | 0.04 | |

At every band boundary, in the band below and the band above, at ss_hot and ff_cold and 48 %:

| boundary | band | corner | input | stage 1 | stage 2 | stage 3 | stage 4 | lines | supply |
|---|---|---|---|---|---|---|---|---|---|
| 516 MHz | 3 | ss_hot | -3.67 | 3.48 | 0.51 | 0.08 | 0.01 | 0.01 | 9.61 mW |
| | 3 | ff_cold | -3.57 | 1.57 | 0.72 | 0.25 | 0.07 | 0.13 | 25.21 mW |
| | 2 | ss_hot | -3.61 | 4.48 | 1.08 | 0.28 | 0.07 | 0.09 | 9.27 mW |
| | 2 | ff_cold | -3.57 | 2.56 | 1.01 | 0.28 | 0.11 | 0.18 | 25.70 mW |
| 593 MHz | 2 | ss_hot | -3.69 | 3.39 | 0.50 | 0.08 | 0.01 | 0.01 | 10.21 mW |
| | 2 | ff_cold | -3.56 | 1.32 | 0.60 | 0.21 | 0.07 | 0.14 | 26.04 mW |
| | 1 | ss_hot | -3.62 | 4.32 | 1.07 | 0.28 | 0.08 | 0.11 | 9.83 mW |
| | 1 | ff_cold | -3.57 | 2.48 | 0.99 | 0.27 | 0.11 | 0.17 | 26.60 mW |
| 695 MHz | 1 | ss_hot | -3.72 | 3.29 | 0.51 | 0.08 | 0.01 | 0.01 | 10.99 mW |
| | 1 | ff_cold | -3.56 | 1.01 | 0.54 | 0.23 | 0.08 | 0.14 | 27.14 mW |
| | 0 | ss_hot | -3.63 | 3.96 | 0.96 | 0.25 | 0.09 | 0.12 | 10.56 mW |
| | 0 | ff_cold | -3.56 | 2.40 | 0.96 | 0.25 | 0.10 | 0.15 | 27.78 mW |

Every run locks. The residual meets 0.15° at all six points (at most 0.14°, at ff_cold and 432 MHz), and at the boundaries everywhere but in the upper band at ff_cold (0.18° at 516 MHz in band 2, 0.17° at 593 MHz in band 1). Stage 1 has its own runs with the 45° step only at the six points, so the boundaries have no model row. The model follows the runs to within 0.51° at stage 1 and 0.21° at the later stages. At ff_cold the drivers add 0.02 to 0.07° to the last stage's error, which the model leaves out.

## Device budget

`gomsizer bands --sample` runs one mismatch sample (seed 1, tt, 48 %) of the chosen chain on the extracted cells: `div2`, three `pc8`, `pc8last` and `lodrv` as signoff extracted them (R and C), a 303.8 fF capacitor on each line, started from the stored state of its corner and band at a 10 ps step on KLU. It runs period by period until no line's error moves by more than 0.02° from one period to the next (at most 12 periods), then measures two more. The runs went one at a time on one core, with other simulations on the machine, so the CPU seconds are upper bounds.

| f_LO | band | device instances | settled after | CPU s | worst line | drift |
|---|---|---|---|---|---|---|
| 432 MHz | 3 | 680 | 4 periods | 47.9 | 0.513° | 0.0012° |
| 864 MHz | 0 | 680 | 5 periods | 52.2 | 0.659° | 0.0019° |

The 680 devices are `div2` 24, four stages of 96 (64 inverter devices and the bank's 16 switches and 16 capacitors) and `lodrv` 272. The dummy correctors are left to `hrm6p`, as the plan allows, so they are not in the count. The average of 50.0 CPU s is four times the 12 s budget. The earlier sample of one settled and two measured periods on the sparse solver took 90.7 and 75.4 CPU s (commit 8dbc8cb). KLU cuts the cost of a period to between a half and a quarter (below), and settling needs six to seven periods in all. The levers left are fewer, larger fingers in `lodrv` (272 of the devices, kept separate for matching), a bank of one capacitor a node, and driving the last two stages from recorded waveforms of the stage before them.

## Settling and the solver

A run from a stored state starts from top-level nets of a run without mismatch, so it first approaches its own state. Every run from a stored state (the extracted sample and the corrector and bands benches, and later `tran` and `mc`) therefore goes on period by period on one transient. At the end of each period ngspice halts on a stop breakpoint, takes the fundamental of each line over that period, and resumes until no line's error moves by more than 0.02° from one period to the next. It then runs two measured periods. The post script reads every period again from the written waves and decides the settling itself. A run that is not settled within 12 periods, or whose settling leaves no two measured periods, prints only its settling, so that every row of its point fails for want of a figure. The waves are written at the solver's own time points, since the 10 ps output grid of `interp` does not divide the period and added 0.005 to 0.04° from one period to the next, more than the limit.

`gomsizer bands --decay` ran the sample for 20 periods at both band edges (sizing/bands_runs.json). Period 1 holds the start from the stored state.

| f_LO | largest change a period, periods 2 to 6 | after that | decay ratio a period (median, largest) | settled after |
|---|---|---|---|---|
| 432 MHz | 9.49, 0.249, 0.0156, 0.0003, 0.0000° | under 0.0001° | 0.067, 0.106 | 4 periods |
| 864 MHz | 13.74, 0.395, 0.0557, 0.0169, 0.0010° | 0.0001 to 0.0034° | 0.086, 0.129 | 5 periods |

The decay ratio is fitted on a log scale to each line's changes from period 2 until they fall under 0.005°. Two lines at 432 MHz fall under it too soon for a fit. The settled sample reads within 0.0006° (432 MHz) and 0.0064° (864 MHz) of the last two periods of the 20-period run. The earlier sample of one settled and two measured periods read its worst line at 0.601° and 0.890° with a drift of 0.256° and 0.422° (sizing/bands_runs.json at commit 8dbc8cb), most of it the start from the state. Aitken's extrapolation is not taken, since the runs settle after four or five periods.

`gomsizer bands --solvers` ran the sample and a corrector bench run without mismatch over six periods from the stored state, one at a time on one core, on the sparse solver, on KLU, and on KLU with a looser relative tolerance (sizing/bands_runs.json).

| run | solver | 432 MHz: CPU s, time points, iterations | change of a line | 864 MHz: CPU s, time points, iterations | change of a line |
|---|---|---|---|---|---|
| sample | sparse | 132.0, 1864, 5976 | reference | 123.3, 1214, 4029 | reference |
| sample | KLU | 62.0, 1864, 5976 | 0.0000° | 35.1, 1214, 4029 | 0.0000° |
| sample | KLU, reltol 3e-3 | 36.6, 1593, 4901 | 0.0027° | 25.0, 894, 2890 | 0.0065° |
| sample | KLU, reltol 1e-2 | 42.1, 1545, 4679 | 0.0044° | 21.3, 845, 2624 | 0.0093° |
| bench | sparse | 137.7, 1862, 5913 | reference | 136.2, 1212, 4019 | reference |
| bench | KLU | 63.8, 1862, 5913 | 0.0000° | 37.6, 1212, 4019 | 0.0000° |
| bench | KLU, reltol 3e-3 | 49.1, 1576, 4830 | 0.0028° | 25.9, 895, 2889 | 0.0083° |
| bench | KLU, reltol 1e-2 | 40.7, 1545, 4663 | 0.0038° | 22.6, 845, 2611 | 0.0116° |

KLU gives the sparse solver's time points and iterations and the same phases at a half to a quarter of its CPU seconds. The looser tolerances move the bench run at 864 MHz by 0.0116°, past the 0.01° that a relaxed tolerance may cost, and an exploratory probe of the same sample over three periods (not kept) moved it by 0.0121 to 0.0163°, so they are not taken. Every transient of the project and of signoff runs on KLU: `options = "klu"` under `[spice]` in signoff/hrm6p.toml, and `.options ... klu` in every deck that the tool writes, which `spice.run` and `spice.batch` refuse to run a transient without. ngspice has no noise analysis on KLU, so the `gmunit` bench switches back to the sparse solver for its noise runs.

`gomsizer bands --states` also timed a start-up of the same extracted chain from a supply ramped in 2 ns, 20 periods at a 20 ps step, at every point of the corrector and bands benches (sizing/bands_runs.json). These ran four at a time, 473 to 921 CPU s each. Every one locked but one, at ss_hot and 864 MHz in band 0, where the extracted rings could not follow: stage 2 counted 15 edges in 16 reference edges of stage 1, and the lines slipped by 23° between the last two periods.

## Corrector and bands benches

Both benches run under signoff as one command, `python -m gomsizer.lo.bench`, on the extracted `div2`, `pc8`, `pc8last` and `lodrv` (R and C) with 303.8 fF a line and the reference at 48 %. Each run starts from the state stored for its corner, frequency and band (sizing/lo_states, the top-level nets at the end of the start-ups above, written by `gomsizer bands --states`) and settles period by period as above, then measures two periods at a 10 ps step on KLU.

| bench | points | corners |
|---|---|---|
| `corrector` | 432 MHz in band 3 and 864 MHz in band 0, the bands that the table gives there | tt, ss_hot, ff_cold |
| `bands` | 516, 593 and 695 MHz, each in the band below and the band above | ss_hot, ff_cold |

Each point prints `settled` and `periods` (the period it settled at), and, once settled, `locked`, `phase_worst_deg` (the largest line error), `drift_deg` (the largest change of a line's error between the two measured periods), `slip_deg` (the change of the lines' mean phase against the divider's 0° output between the two periods), `quad_err_deg` and `power_uw`. A point is locked when every line is within 10° of its place and both the drift and the slip are under 1°. The drift removes the mean of the eight lines, so a cascade that runs at its own frequency with its phases in order shows only in the slip (finding 20 of doc/design_review.rst).

| row | figure | limit |
|---|---|---|
| `corrector_lock_hi`, `_lo`, `bands_lock_*` | locked | 1 |
| `corrector_phase_hi`, `_lo`, `bands_phase_*` | largest line error | 3.6° |
| `corrector_drift_hi`, `_lo`, `bands_drift_*` | drift | 0.02° |
| `corrector_residual_hi`, `_lo`, `bands_residual_*` | largest line error, stretch | 0.15° |
| `lo_power` | supply of the chain at ff_cold and 864 MHz | 9.27 mW |

The figures below are from the CI run of commit ec34858 on a clean clone on 2 cores (`signoff run signoff/hrm6p.toml -v` under `make test`).

| `corrector` | tt | ss_hot | ff_cold |
|---|---|---|---|
| 432 MHz, band 3: settled after | 4 periods | 5 periods | 4 periods |
| largest line error | 0.095° | 0.183° | 0.212° |
| drift, slip | 0.001°, 0.001° | 0.001°, 0.002° | 0.003°, 0.001° |
| supply | 13.67 mW | 8.56 mW | 23.89 mW |
| 864 MHz, band 0: settled after | 5 periods | not in 12 periods | 5 periods |
| largest line error | 0.314° | none | 0.245° |
| drift, slip | 0.005°, 0.007° | none | 0.010°, 0.019° |
| supply | 18.06 mW | none | 27.74 mW |

At ss_hot and 864 MHz in band 0 the extracted cascade does not settle, because it does not lock: its stored state comes from a start-up that did not lock, and the rows `corrector_lock_hi`, `corrector_phase_hi` and `corrector_drift_hi` fail there for want of a figure (pending). The schematic locks at that point (stage runs, cascade runs and the start-up above), so the extracted wiring takes the rings past the edge of their locking range. The bank added about 5 fF of track wiring to every ring node and its open switches slow band 0 by about 3 %, and with the first layout of `pc8` (41.6 fF a node) the extracted cascade of the first design did not lock there either. The residual misses 0.15° at 864 MHz at tt and ff_cold and at 432 MHz at ss_hot and ff_cold (stretch rows), and `lo_power` misses at 27.74 mW against 9.27 mW.

| `bands` | 516 MHz, band 3 | 516, 2 | 593, 2 | 593, 1 | 695, 1 | 695, 0 |
|---|---|---|---|---|---|---|
| settled after, ss_hot / ff_cold | 7 / 4 | 5 / 4 | 5 / 4 | 6 / 4 | 5 / 5 | 6 / 5 |
| largest line error, worse corner | 0.171° | 0.178° | 0.138° | 0.205° | 0.220° | 0.202° |
| drift, worse corner | 0.006° | 0.002° | 0.003° | 0.004° | 0.018° | 0.004° |

Every boundary settles and locks in both bands at both corners, with the largest line error at most 0.220° against 3.6°, so the bands overlap. The residual (stretch) is met only at 593 MHz in band 2. At ss_hot and 695 MHz in band 1 the lines' mean still moves 0.325° a period against the divider when their errors have settled, which the settling rule does not read (pending `gomsizer:settle_slip`).

## Start-up on the schematic

`gomsizer logen --startup` runs the cascade of log8 on the schematic (`div2`, the four stages and `lodrv`, without the unpowered dummy correctors) with 30 periods at a 20 ps step, at ss_hot and 864 MHz in band 0, where the rings run furthest below the injected frequency, with the reference at 48 %. It starts once from a supply ramped from 0 V in 2 ns with no initial state, and once with every core stage set to the ring's own latched pattern (Y0..Y3 high, Y4..Y7 low, which every node's vote holds when the injection is absent).

| start | lock | periods until every line is within 10° | worst line | drift |
|---|---|---|---|---|
| power-up | locked, phases in order | 8 | 0.092° | 0.027° |
| latched ring | locked, phases in order | 2 | 0.095° | 0.024° |

On the extracted cells the same point does not lock (the device budget above). The start-up bench in every band from every latched pattern stays pending.

## Planted fault

`tests/faults/corrector_l_to_s.patch` draws and netlists the L-type inverter A3 of the last stage `pc8last` at the S-type size, a third of its width. It was a fault on the row `corrector_phase_hi`, which now fails without it at ss_hot, where the extracted cascade does not lock, so it moved to `corrector_phase_lo`. In signoff's fault run on the extracted cells (the CI run of commit ec34858) the patched cascade, started from the unpatched design's stored states, settles after 4, 5 and 4 periods and puts its worst line at 17.42°, 15.09° and 22.12° at tt, ss_hot and ff_cold at 432 MHz in band 3, against 3.6°, so the fault is caught at every corner.

A fault in the band bank was tried on the schematic only: with both band switches of node Y0 in `pc8last` held off, the cascade put its worst line at 6.11° at ss_hot and 432 MHz in band 3, and with only the bit-1 switch held off at 2.68° at tt. It is not a patch yet, because the layout script takes every node's bank alike (pending `gomsizer:fault_band_bank`).

## Misses

- HRR measure: the model gives 31.94 dB at worst against 39 dB, and the chain check 32.87 dB at ff_cold and 432 MHz; the drivers carry most of the line error (pending `gomsizer:lo_random`). This is the second of the three recorded attempts.
- LO power: 27.74 mW at ff_cold and 864 MHz on the extracted cells against 9.27 mW (pending `hrm6p:spec:lo_power`, `gomsizer:lo_power`).
- Lock: the extracted cascade does not lock or settle at ss_hot and 864 MHz in band 0 (pending `hrm6p:spec:corrector_lock_hi`, `_phase_hi`, `_drift_hi`), and no margin run is built yet (pending `gomsizer:lock_margin`).
- Residual: met on the schematic at the six points, missed at two boundaries on the schematic and on the extracted cells (pending `gomsizer:lo_residual`, `hrm6p:spec:lo_residual`).
- One settled extracted sample takes 50.0 CPU s on average against 12 s (pending `gomsizer:mc_budget`).
- The settling rule reads the line errors only, so a common slip against the divider can go on after a run settles (pending `gomsizer:settle_slip`).
- The model's drivers come from the study of the first design's chain, checked with the present chain at one point only (pending `gomsizer:driver_term`).
- The model fits the stages with a following stage of the same size as their load, so a taper's first large stage sees a smaller load in the model than in the cascade. The chosen design does not taper.
- Stage 1 has its own runs only at the six points, so the model predicts no residual at the band boundaries; the cascade runs and the bands bench give it there.
- No planted fault guards the band bank (pending `gomsizer:fault_band_bank`).
- log8 has no layout, so its dummy correctors are not drawn or checked (pending `gomsizer:log8_layout`, `gomsizer:check_log8`).
