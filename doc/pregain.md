# pregain

`pregain` is the baseband RC pre-gain of `hrm6p`. Each of the four baseband phases (I+, I-, Q+, Q-) feeds two dividers, one at 2/5 and one at 3/5, and each divider output carries the capacitor C1 that sets the 10 MHz cutoff of the white-space transmitter paper (Section IV-A, eq. (3)). A divider is five equal rppd units in series. The 2/5 divider has three units in R1 and two in R2, the 3/5 divider two and three. R2 returns to the common-mode node of its differential pair (CMI for I, CMQ for Q), never to ground, so both outputs keep the DAC's common mode.

## Ports

| port | direction | function |
|---|---|---|
| BBIP, BBIN, BBQP, BBQN | in | baseband from the DAC |
| AIP25, AIN25, AQP25, AQN25 | out | 2/5 pre-gain nodes, to the transconductor gates |
| AIP35, AIN35, AQP35, AQN35 | out | 3/5 pre-gain nodes |
| CMI, CMQ | inout | common-mode nodes of the I and Q pairs |
| VSS | supply | capacitor bottom plates, resistor bulk, dummies |

## Sizing

`gomsizer pregain` computes the values below from fc = 10 MHz and C1 = 2 pF, reading the rppd sheet and head resistance, body capacitance and local variation, and the cmim area and edge capacitance, from the kit's model files. `gomsizer pregain --write` stores them in sizing/hrm6p.json, and the netlist and the layout are built from that file.

| quantity | value |
|---|---|
| R1∥R2 | 7957.7 Ω (the paper gives 7.96 kΩ, 0.03 % more) |
| unit | 6631.5 Ω, drawn as rppd w = 2 µm, l = 51.045 µm (6631.3 Ω) |
| 2/5 divider | R1 = 19.89 kΩ, R2 = 13.26 kΩ |
| 3/5 divider | R1 = 13.26 kΩ, R2 = 19.89 kΩ |
| rppd body | 6.02 fF at each unit end |
| wiring allowance | 20 fF on each chain node, 23.4 Ω in series with each unit, 12.7 Ω from each output to its cmim |
| cmim | 35.83 µm square, 1.931 pF |
| unit mismatch | 0.163 % (one sigma) |
| pair ratio mismatch | 0.107 % (one sigma) |

C1 is the whole capacitance of the output node. The cmim is therefore sized so that the mean cutoff of the two dividers, with the body capacitance of every unit end and the wiring allowance, lands on 10 MHz. The divider model is a nodal solution of the five-unit ladder. It agrees with an ngspice `.ac` of the schematic divider within 0.001 % (tests/test_cutoff.py). With the full 2 pF drawn as cmim, an earlier version of the layout gave 9.69 MHz on AIP25 (`signoff sim signoff/hrm6p.toml pregain --corner tt`, extracted), 3 % low.

The wiring allowance is back-annotated from the extracted layout. Magic's extraction of the layout of commit 0f55fb1 (`signoff run signoff/hrm6p.toml --only pex`) gave 18 to 26 fF on the outputs and 8 to 24 fF on the inner chain nodes, with every coupling counted to ground. The R and C extraction of the layout of commit 24c5873 gives 18.5 to 28.5 fF on the outputs and 7.5 to 24 fF on the inner nodes, leaving out the rppd body nets (see Extraction), so the 20 fF stands.

The resistance allowance was read from the same R and C netlist by an exploratory script that is not kept in the repository. It solves each net's resistor network for the effective resistance between the device terminals on it:

- 17 to 36 Ω (mean 24.9 Ω) between the two units on an inner chain node or an input port,
- 16 to 19 Ω between any two units on a common-mode port,
- 9 to 18 Ω (mean 12.7 Ω) from an output's two units to its cmim top plate.

Counting half of a port link at each end, a five-unit chain carries about 117 Ω, which is 23.4 Ω a unit. With these values the model lowers both cutoffs by 0.50 %. An exploratory ngspice run of the extracted netlist (this wiring, with the cmim before the resize) with every wiring resistor set to 1 mΩ moved the mean of the eight cutoffs at tt by the same 0.50 %, and tests/test_cutoff.py holds the model's shift against an ngspice divider with the allowances drawn as resistors (-0.506 % against -0.505 %). The 9.7 Ω from each bottom plate to the VSS label is left out, because the currents of the eight dividers cancel in the shared return. Both allowances must be revisited when the layout changes.

The pair-ratio mismatch is a hand formula on the kit's local variation terms (smm_rsh, smm_w, smm_l of the rppd model), with each unit varying on its own. It is the figure that the Table I study takes as the pre-gain part of σA.

## Layout

layout/pregain.py draws the cell in KLayout with the SG13_dev rppd, cmim and ptap1 PCells, reading every rule it spaces by from the kit's rule table.

- The 40 units and four dummies stand in one row at a 3 µm pitch, two dummies at each end.
- Each divider has an outer mirror pair, an inner mirror pair and one unit among the eight centre slots, so its centroid lies within 0.7 of a pitch of the row's centre. The chain order puts each output between two units on the same side of the row, which keeps the output tracks short.
- Metal1 stubs run from every unit head to a Metal2 track in the channel above or below the row. Each stub lands on its track with two Via1 cuts, because a single cut adds about 9 Ω to every unit end. Output tracks are 1 µm wide, against 0.4 µm for the inner tracks, and have 1.6 µm of extra space on each side.
- The 2/5 outputs have their capacitors below the row and the 3/5 outputs above it, joined by a via stack and a TopMetal1 strap to the top plate. Neighbouring capacitors carry phases in quadrature, never the two halves of one pair.
- A substrate tie runs along each channel, joined at both ends by Metal1 rails. It carries VSS to the dummies and, through a Metal5 tab and a via stack, to the bottom plates.
- Both plate stacks have arrays of 2 x 2 cuts on Via1 to Via4 (TopVia1 is a single cut), which keeps the series resistance of each cmim to a few ohms.

layout/check_pregain.py reads the built GDS, traces every divider chain from its labelled output through the rppd bodies, and checks that each divider's centroid lies within one unit pitch of the array centre and that every active unit has an active unit or a dummy on each side.

## Extraction

Every cell is extracted for R and C (`parasitics = "rc"` in the library section of signoff/hrm6p.toml), and `pregain` takes that setting as well. signoff's notes say that Magic's resistance extraction can fail on a cell with no MOS, but it does not fail here: the pex check reports "940.2 fF and 293 resistors of wiring" for `pregain` (`signoff run signoff/hrm6p.toml -v` at commit 24c5873). With capacitance alone it had reported "931.8 fF and 0 resistors of wiring".

Magic extracts the poly body of every rppd unit as a net of its own that touches no device terminal, and signoff's netlist ties each such net to ground through 1e15 Ω (the Rfloat lines), so that ngspice finds a DC path. There are 44 of them, one for each unit and dummy. Each carries 12.0 to 12.9 fF to VSS, which is Magic's copy of the body capacitance that the rppd model already holds (6.02 fF at each end), 0.61 fF to the body of each neighbouring unit, and at most 0.23 fF to any chain, port or plate net. The body of a unit that ends on CMI reads:

    Cw269 VSS net_33_0 1.19691e-14
    Cw412 net_30_0 net_33_0 6.1056e-16
    Cw437 net_33_0 net_33_51_045__a_6600_10209t0 7.946e-17
    Cw438 net_33_0 net_36_0 6.1056e-16
    Rfloat18 net_33_0 0 1e15

The 12 fF to VSS reaches the unit's own terminal only in series with 0.08 fF, so the body nets load any chain node by at most 0.8 fF, against the 20 fF allowance, and the body capacitance is not counted twice. They hold 528.8 fF of the 940.2 fF that pex reports. The chain, port and plate nets hold the other 411.4 fF.

## Measured figures

All figures below come from `signoff run signoff/hrm6p.toml -v` at commit 24c5873, on the R and C netlist. DRC, LVS (52 devices, 15 ports) and extraction pass for `pregain`, and its area is 32941 µm². The figures before the change come from the CI run of commit 9dae6dc, with capacitance alone.

Pre-gain pair ratio a(2/5)/a(3/5) against 2/3, in %:

| pair | tt | ss_hot | ff_cold | σ over 40 samples (tt, ss_hot, ff_cold) | before (tt, σ at tt) |
|---|---|---|---|---|---|
| I+ | +0.0120 | +0.0107 | +0.0135 | 0.126, 0.126, 0.125 | -0.00023, 0.092 |
| I- | +0.0215 | +0.0195 | +0.0241 | 0.135, 0.136, 0.135 | +0.00030, 0.111 |
| Q+ | +0.0061 | +0.0054 | +0.0069 | 0.110, 0.110, 0.110 | -0.00038, 0.104 |
| Q- | +0.0156 | +0.0141 | +0.0175 | 0.104, 0.104, 0.104 | +0.00013, 0.110 |

The limit is 0.5 % at every corner. The pairs moved by +0.006 to +0.024 %, because the wiring in R1 and R2 of a divider is not equal. The σ rows are stretch rows with a bound of 0.167 %, so that three sigma stays inside that limit. The hand formula gives 0.107 %. The extracted device order changed with the layout, so the same seeds now draw other values, and σ moved by -5 to +37 %. A σ estimated from 40 samples spreads by about 11 %, and I- at 0.136 % lies 2.4 times that spread above the formula. Three more draws at tt (`signoff sim signoff/hrm6p.toml pregain --corner tt --seed 2`, 3 and 4) gave 0.097 to 0.128 % over the four pairs.

Cutoff of each output, in MHz (the row holds 9.8 to 10.2 MHz at tt; the other corners are printed only):

| output | tt | ss_hot | ff_cold | before (tt) | moved at tt |
|---|---|---|---|---|---|
| AIP25 | 9.966 | 8.181 | 12.358 | 9.978 | -0.12 % |
| AIP35 | 9.990 | 8.198 | 12.389 | 10.008 | -0.18 % |
| AIN25 | 10.080 | 8.265 | 12.513 | 10.072 | +0.08 % |
| AIN35 | 10.059 | 8.250 | 12.485 | 10.059 | +0.00 % |
| AQP25 | 9.865 | 8.105 | 12.219 | 9.864 | +0.01 % |
| AQP35 | 9.924 | 8.149 | 12.300 | 9.930 | -0.06 % |
| AQN25 | 10.026 | 8.225 | 12.439 | 10.022 | +0.04 % |
| AQN35 | 10.024 | 8.224 | 12.437 | 10.028 | -0.04 % |

The cutoff follows the rppd sheet resistance and the cmim corners, which move it by -18 % at ss_hot and +24 % at ff_cold. The bench drives the outputs from ideal sources and loads them with nothing, so the transconductor gates of `hrm6p_core` will lower these figures.

The first layout did not hold the row with R and C. `signoff sim signoff/hrm6p.toml pregain` on the R and C netlist of commit 96a84ef gave 9.751 to 9.959 MHz at tt, with AQP25 below the 9.8 MHz floor. Its wiring resistance lowered the mean cutoff by 1.39 % (exploratory run with every wiring resistor set to 1 mΩ), mostly through single Via1 cuts of 9 Ω at every unit end, single-cut stacks to both plates and 0.4 µm output tracks. The two-cut stubs, the 2 x 2 via arrays and the 1 µm output tracks brought that to 0.50 %, and the cmim was made 0.5 % smaller for the rest (35.83 µm against 35.925 µm, 1.931 pF against 1.942 pF).

The eight cutoffs spread over 2.2 % at tt, and AQP25 sits 0.065 MHz (0.66 %) above the floor. Most of the spread comes from coupling between the inner chain tracks of dividers in other phases, not from the outputs. In an exploratory run of the extracted netlist with every coupling between two signal nets moved to ground, the spread fell to 0.7 %. With only the couplings that touch an output moved, it stayed at 2.1 %. A layout that keeps quadrature phases apart in the channels would widen the margin.

## Planted fault

tests/faults/rppd_unit_long.patch draws and netlists unit IP25.1 (in R1 of the I+ 2/5 divider) 10 % long. signoff's fault run at commit 24c5873 caught it on `pregain_pair_ip` at -2.356 to -2.364 % over the three corners (-2.379 % before the change). A hand calculation gives -2.377 %: the long unit lowers the 2/5 gain by 1.96 %, and because it unbalances the currents into CMI, the shared common-mode node moves by 0.49 % of the input and lowers the pair ratio further. The wiring adds its +0.011 to +0.013 % on top. The architecture predicted 0.65 to 1.5 % for this fault; both the measured and the hand figure are larger, and the fault is caught either way.
