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

Each inverter drives its output 180° plus one stage delay after its input, so A(k) carries phase k forward by 45° and the ring of A inverters closes after eight steps. The latches hold Y(k) and Y(k+4) in opposition, and the weaker backward ring pulls against the rotation. We found the backward ring necessary: without it, or with it as strong as the forward ring, the ring either ran at its own frequency at the ends of the band or settled into a wrong mode. L/S is the width ratio of the two types, and the S-type NMOS width is the unit. PMOS are twice the NMOS width.

The tool chooses N, L/S and the unit of the core stages `pc8` from three candidates (L/S 2 with a 0.5 µm unit, L/S 3 with 0.5 µm, L/S 3 with 1 µm), all at a 0.16 µm channel. At L/S 3 in early runs a 0.13 µm channel lost lock at ff_cold and 432 MHz and a 0.20 µm channel at ss_hot and 864 MHz, so 0.16 µm sits between the two.

The drive stage `pc8d` is the same circuit with an 8 µm unit, L/S 0.5 and 0.13 µm channels. Here the L-type inverters are the smaller ones, so the injection leads and the ring only shares the error between neighbours. A ring-led drive stage lost lock with the line load at ss_hot and 864 MHz.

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

FILL_DRIVERS

## Corrector model

`gomsizer logen --characterise` runs every stage alone, between a shaping `pc8` fed by ideal square waves with set errors and its real load (the next `pc8`, or the line capacitors for `pc8d`, which takes its inputs through `lobuf`). Each stage has a supply of its own, so its power is read directly. At each corner the runs are:

- two error patterns at 432 and 864 MHz, which give the stage's transfer from the eight input errors to the eight output errors (a circulant matrix, fitted by least squares),
- one pattern at 324 and 1080 MHz, for the locking range,
- three mismatch samples at 432 and 864 MHz, which give the random error that the stage adds, after the fitted transfer of its own input errors is taken off.

A run counts as locked when no line moves by more than 0.2° between the two measured periods and no line is more than 10° off. The model refuses a frequency outside the locked range and interpolates between the fitted frequencies inside it.

The prediction starts from stage 1's inputs: the divider's quadrature error, (d - 0.5) x 180° on the 90° and 270° outputs, and the 45° step of the odd inputs. It applies the transfer of each stage in turn and carries the covariance of the random errors, with each stage's own random error added. A design meets the plan when its worst residual over the three corners, both band edges and both duty-cycle ends is at most 0.15°, its random error per line is at most 1.2° at three sigma, and the correctors, buffers and drive stage draw at most 8 mW at ff_cold and 864 MHz.

FILL_CHOICE

## Phase-correction table

FILL_TABLE

## Start-up

FILL_STARTUP

## One timed mismatch sample

FILL_SAMPLE

## Misses

FILL_MISSES
