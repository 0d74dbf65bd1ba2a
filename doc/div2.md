# div2

`div2` divides the complementary LO reference LOP/LON (864 to 1728 MHz) by two and gives the four phases at f_LO that inject the first 8-phase corrector stage. It is a ring of two pseudo-differential static latches. Latch 1 is open while LOP is high and drives D0 and D180, latch 2 is open while LON is high and drives D90 and D270. Each latch is two identical halves, and each half is a clocked inverter with an inverter keeper:

- The clocked inverter has its data devices at the rails and its clock devices at the output. In latch 1 the NMOS clock device takes LOP and the PMOS one LON, in latch 2 the other way round.
- The keeper inverter is always on and takes the other output of the same latch, so the two keepers of a latch form a cross-coupled pair.
- D0 is driven from D90 and D180 from D270 in latch 1, D90 from D180 and D270 from D0 in latch 2. The crossing makes the loop inverting, so every output toggles once per reference period.

D0 and D180 therefore switch on the rising edges of LOP through identical halves, and D90 and D270 on the rising edges of LON. There are no output buffers. The outputs drive the corrector inputs directly, and each is loaded alike. All 24 devices are sg13_lv_nmos or sg13_lv_pmos, one instance each with ng = 1.

## Ports

| port | direction | function |
|---|---|---|
| LOP, LON | in | complementary reference at 2 f_LO, rail to rail |
| D0, D180 | out | 0 and 180 deg at f_LO, switching on LOP rising edges |
| D90, D270 | out | 90 and 270 deg at f_LO, switching on LON rising edges |
| VDD, VSS | supply | 1.2 V supply and substrate |

## Duty cycle and quadrature

We take phases as lags of the fundamental and define the quadrature error as the lag of D90 less that of D0, less 90 deg (and likewise D270 against D180). With LOP high for a fraction d of the reference period, the LON rising edges come d reference periods after the LOP ones instead of one half. The 90 and 270 deg outputs then move by (d - 0.5) reference periods, which is (d - 0.5) x 180 deg at f_LO at any frequency. At 48 % duty the LON edges come early and the error is -3.6 deg, at 52 % it is +3.6 deg. The divider itself adds nothing to this, so the error at 50 % measures the layout's asymmetry alone.

## Sizing

The sizes are in the `logen.div2` section of sizing/hrm6p.json, which also gives the bench load.

| key | value | devices |
|---|---|---|
| `clocked_n_w_um`, `clocked_p_w_um` | 2.0, 4.0 µm | data and clock devices of the clocked inverters |
| `keeper_n_w_um`, `keeper_p_w_um` | 0.5, 1.0 µm | keeper inverters |
| `clocked_l_um`, `keeper_l_um` | 0.13 µm | all devices |
| `cload_ff` | 12 fF | bench load on each output, two corrector inverters and their wiring |

The keeper is a quarter of the clocked inverter. A latch with both outputs equal is the divider's wrong state, in which the ring holds still. Only the keeper pulls a latch out of it, and it must do so within one hold phase at 1728 MHz. In an exploratory sweep on the schematic at ss_hot, which is not kept in the repository, keepers between 0.2 and 0.4 of the clocked width worked, a keeper of 0.15 left the ring stuck with both outputs of each latch equal, and one of 0.5 kept the clocked inverters from writing. A keeper clocked off during the open phase was tried as well and stayed stuck at ss_hot, because it must recharge the outputs from a rail before it can regenerate.

The clocked width is the least that, on the extracted cell at ss_hot, divides from every start at a 2000 MHz reference (16 % above the band edge) and keeps the 48 % error within 0.15 deg of -3.6 deg at 1728 MHz. At 1.8 µm the cell failed at 2000 MHz from a wrong start and gave -3.38 deg, and at 2.0 µm it gives -3.51 deg. The extracted wiring adds about 10 fF to each output, nearly as much as the load, which is why the schematic alone would have allowed 1.5 µm.

## Bench

benches/div2.sp is rendered from templates/div2_bench.sp.j2. LOP and LON are exact complements with 100 ps rail-to-rail edges (60 ps from 20 to 80 %), each output carries `cload`, and every transient has a 5 ps maximum step. The deck makes six runs with alterparam and reset.

| run | reference | LOP duty | start |
|---|---|---|---|
| lo | 864 MHz | 50 % | supply ramp from 0 V in 200 ps |
| lo48 | 864 MHz | 48 % | D0 = D180 = VDD, D90 = D270 = 0 |
| lo52 | 864 MHz | 52 % | D0 = D90 = D180 = VDD, D270 = 0 |
| hi | 1728 MHz | 50 % | supply ramp |
| hi48 | 1728 MHz | 48 % | D0 = D180 = VDD, D90 = D270 = 0 |
| hi52 | 1728 MHz | 52 % | D0 = D90 = D180 = VDD, D270 = 0 |

The wrong starts are set by .ic without uic, so the operating point is solved with them. A start in which both latches hold equal outputs is symmetric, and an exactly symmetric circuit stays symmetric in simulation. A current pulse of 3 aC into D0 at the end of the ramp therefore stands in for the noise of the node. It moves D0 by 0.1 mV, against about 0.4 mV rms of kT/C on the node. Without it the schematic stays symmetric for several nanoseconds at 1728 MHz.

Each run settles for 3 (864 MHz) or 4 (1728 MHz) reference periods and is then judged over the last 4 reference periods, which are 2 output periods:

| figure | definition |
|---|---|
| `div_ok_lo`, `div_ok_hi` | 1 when, in all three runs of the band, LOP crosses VDD/2 exactly 4 times up and 4 times down, every output exactly 2 times each way, and every output goes above 90 % and below 10 % of VDD |
| `quad_err_48_deg`, `quad_err_52_deg`, `quad_err_50_deg` | quadrature error at 1728 MHz, from the fundamental of each output (a DFT over the 2 output periods), the pair farther from (d - 0.5) x 180 deg |
| `quad_err_48_lo_deg`, `quad_err_52_lo_deg`, `quad_err_50_lo_deg` | the same at 864 MHz |
| `power_uw` | mean VDD power over the same window in the hi run |

## Results

signoff runs the bench on the extracted cell (R and C) at the three corners. The figures below are from `signoff run signoff/hrm6p.toml -v`, in which `div2` passes DRC, LVS (24 devices, 8 ports) and extraction (63.2 fF and 187 resistors of wiring).

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `div2_division_lo` | 1 | 1 | 1 | 1 |
| `div2_division_hi` | 1 | 1 | 1 | 1 |
| `div2_quad_48` (deg) | -4.2 to -3.0 | -3.640 | -3.509 | -3.638 |
| `div2_quad_52` (deg) | 3.0 to 4.2 | 3.618 | 3.477 | 3.595 |
| `div2_quad_50` (deg) | -0.5 to 0.5 | -0.020 | -0.020 | -0.022 |
| `div2_quad_48_lo` (deg) | -4.2 to -3.0 | -3.621 | -3.625 | -3.620 |
| `div2_quad_52_lo` (deg) | 3.0 to 4.2 | 3.612 | 3.625 | 3.604 |
| `div2_quad_50_lo` (deg) | -0.5 to 0.5 | -0.010 | 0.009 | -0.011 |
| `div2_power` (µW) | at most 400 | 241 | 186 | 306 |

In 20 mismatch samples at tt (mos_tt_mismatch, seeds 1 to 20, extracted cell, 50 % duty), an exploratory run that is not kept in the repository, every sample divided and the quadrature error of the 40 pairs had a mean of -0.09 deg and a sigma of 0.46 deg at 1728 MHz, and -0.05 and 0.23 deg at 864 MHz. The sigma is about 1.5 ps at both band edges.

The windows of the 48 and 52 % rows are 0.6 deg either side of 3.6 deg, so they catch a missing shift, a doubled one and a sign swapped between the latches. At ss_hot and 1728 MHz the error falls 0.1 deg short of 3.6 deg, because the outputs are still settling when the other latch opens and the shorter half period then delays them.

The four loads alone take 4 x 12 fF x 1.32² V² x 864 MHz = 72 µW at ff_cold. The rest is the extracted wiring, the device capacitance and the current through each keeper while its latch is written. The power row allows 400 µW, 5 % of the 8 mW budget of the LO generator.

LOP and LON each carry 12.0 fF of extracted wiring besides the gates of two 2 µm NMOS and two 4 µm PMOS clock devices, and the two loads agree within 0.1 fF. The LO buffer must keep its two edges together, because any skew between them acts as a duty-cycle error.

## Layout

layout/div2.py draws the cell with the SG13_dev nmos, pmos, ptap1 and ntap1 PCells through layout/cellkit.py. The cell is 13.46 µm wide and 16.04 µm high.

- The four halves stand side by side in the order D0, D90, D180, D270, each with an input, a clock and a keeper column. The NMOS devices sit on the VSS rail, the PMOS devices under the VDD rail, and a channel of 15 Metal2 tracks runs between them.
- Every half is drawn alike. Only the tracks its gate pads and output via land on differ, so the two latches are copies of one another.
- Each output lies on its own track between two VSS tracks. Neighbouring phases switch within each other's edges at 1728 MHz, and a first layout with the outputs side by side gave 2.2 deg of quadrature error at ss_hot.
- A VSS line in poly and Metal1 stands between the halves and at both ends. Without it the outer gate lines, which both belong to D90, extracted 0.35 fF more than the others and D90 lagged by 0.18 deg.
- The NMOS clock gates reach down to the lower clock pair and the PMOS clock gates up to the upper pair. Each latch takes the near track at one end and the far one at the other, so both have the same gate poly, and LOP and LON have the same neighbours. With the far tracks on latch 2 alone, latch 2 lagged by 0.08 to 0.15 deg.

The extracted outputs carry 10.35 to 10.43 fF of wiring each.

## Checks

tests/test_div2.py renders the cell and the bench and checks them against the committed files, checks each half's devices and nets, steps the ring through eight clock phases in logic, and refuses damaged `logen.div2` sections (tests/cases/sizing_div2_garbled.json holds SPICE-style strings instead of numbers). It runs the bench on the schematic at tt and compares each quadrature error with (d - 0.5) x 180 deg within 0.15 deg, which catches a factor of 2 and a swapped sign. It also runs the bench on a divider whose two latches both open on LOP and requires both division figures to be 0.
