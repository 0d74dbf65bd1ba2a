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
| wiring allowance | 20 fF on each chain node |
| cmim | 35.925 µm square, 1.942 pF |
| unit mismatch | 0.163 % (one sigma) |
| pair ratio mismatch | 0.107 % (one sigma) |

C1 is the whole capacitance of the output node. The cmim is therefore sized so that the mean cutoff of the two dividers, with the body capacitance of every unit end and the wiring allowance on every chain node, lands on 10 MHz. The divider model is a nodal solution of the five-unit ladder. It agrees with an ngspice `.ac` of the schematic divider within 0.001 % (tests/test_cutoff.py). With the full 2 pF drawn as cmim, an earlier version of the layout gave 9.69 MHz on AIP25 (`signoff sim signoff/hrm6p.toml pregain --corner tt`, extracted), 3 % low.

The wiring allowance is back-annotated from the extracted layout. Magic's extraction of the layout of commit 0f55fb1 (`signoff run signoff/hrm6p.toml --only pex`) gives 18 to 26 fF on the outputs and 8 to 24 fF on the inner chain nodes, with every coupling counted to ground. The value must be revisited when the layout changes.

The pair-ratio mismatch is a hand formula on the kit's local variation terms (smm_rsh, smm_w, smm_l of the rppd model), with each unit varying on its own. It is the figure that the Table I study takes as the pre-gain part of σA.

## Layout

layout/pregain.py draws the cell in KLayout with the SG13_dev rppd, cmim and ptap1 PCells, reading every rule it spaces by from the kit's rule table.

- The 40 units and four dummies stand in one row at a 3 µm pitch, two dummies at each end.
- Each divider has an outer mirror pair, an inner mirror pair and one unit among the eight centre slots, so its centroid lies within 0.7 of a pitch of the row's centre. The chain order puts each output between two units on the same side of the row, which keeps the output tracks short.
- Metal1 stubs run from every unit head to a Metal2 track in the channel above or below the row. Output tracks have 1.6 µm of extra space on each side, because coupling between the outputs moves the cutoff.
- The 2/5 outputs have their capacitors below the row and the 3/5 outputs above it, joined by a via stack and a TopMetal1 strap to the top plate. Neighbouring capacitors carry phases in quadrature, never the two halves of one pair.
- A substrate tie runs along each channel, joined at both ends by Metal1 rails. It carries VSS to the dummies and to the bottom plates.

layout/check_pregain.py reads the built GDS, traces every divider chain from its labelled output through the rppd bodies, and checks that each divider's centroid lies within one unit pitch of the array centre and that every active unit has an active unit or a dummy on each side.

## Measured figures

All figures below come from the CI run of commit 9dae6dc on 2 cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, 3 min 31 s in all), from `signoff run signoff/hrm6p.toml -v` on the extracted netlist. DRC, LVS (52 devices, 15 ports) and extraction pass for `pregain`, and its area is 33047 µm².

Pre-gain pair ratio a(2/5)/a(3/5) against 2/3, in %:

| pair | tt | ss_hot | ff_cold | σ over 40 samples (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| I+ | -0.00023 | -0.00026 | -0.00021 | 0.092, 0.093, 0.092 |
| I- | +0.00030 | +0.00034 | +0.00027 | 0.111, 0.111, 0.111 |
| Q+ | -0.00038 | -0.00042 | -0.00034 | 0.104, 0.104, 0.104 |
| Q- | +0.00013 | +0.00014 | +0.00011 | 0.110, 0.110, 0.110 |

The limit is 0.5 % at every corner. The σ rows are stretch rows with a bound of 0.167 %, so that three sigma stays inside that limit. The hand formula gives 0.107 %. A σ estimated from 40 samples spreads by about 11 %, so the measured 0.092 to 0.111 % lie within 1.3 times that spread of it.

Cutoff of each output, in MHz (the row holds 9.8 to 10.2 MHz at tt; the other corners are printed only):

| output | tt | ss_hot | ff_cold |
|---|---|---|---|
| AIP25 | 9.978 | 8.185 | 12.380 |
| AIP35 | 10.008 | 8.207 | 12.421 |
| AIN25 | 10.072 | 8.256 | 12.510 |
| AIN35 | 10.059 | 8.246 | 12.492 |
| AQP25 | 9.864 | 8.100 | 12.224 |
| AQP35 | 9.930 | 8.149 | 12.315 |
| AQN25 | 10.022 | 8.218 | 12.441 |
| AQN35 | 10.028 | 8.222 | 12.449 |

The cutoff follows the rppd sheet resistance and the cmim corners, which move it by -18 % at ss_hot and +24 % at ff_cold. The bench drives the outputs from ideal sources and loads them with nothing, so the transconductor gates of `hrm6p_core` will lower these figures.

## Planted fault

tests/faults/rppd_unit_long.patch draws and netlists unit IP25.1 (in R1 of the I+ 2/5 divider) 10 % long. signoff's fault run caught it on `pregain_pair_ip` at -2.379 %. A hand calculation gives -2.377 %: the long unit lowers the 2/5 gain by 1.96 %, and because it unbalances the currents into CMI, the shared common-mode node moves by 0.49 % of the input and lowers the pair ratio further. The architecture predicted 0.65 to 1.5 % for this fault; both the measured and the hand figure are larger, and the fault is caught either way.
