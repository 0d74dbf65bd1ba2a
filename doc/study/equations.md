# Equation layer

The equation layer (`gomsizer.equations`) holds the harmonic-rejection algebra of the white-space transmitter paper (Section III): Table I, eq. (1) and (2), Fig. 7, and an exact composite of any two-stage weight vectors with stage and per-path errors. On top of it sit a Monte Carlo of our own path structure and the predictions for the planted faults. These numbers set the design targets of `hrm6p`, in particular the LO phase error per line.

Every table below is the printout of the command named with it, run on the code of the commit that adds this note. `make equations` writes all of them, and Fig. 7 as a plot, to build/study. The key figures are pinned in tests/test_equations.py and tests/test_equations_cli.py.

## Conventions

- σA is a relative gain error and σφ a phase error in radians. Commands take degrees where the option says so (`--sigma-phi-deg`, `--line-3sigma-deg`).
- An HRR is the wanted product at f_LO + f_BB over the larger of the two products at n f_LO ± f_BB, in dB. The LO harmonic of a pulse of duty cycle d, sin(nπd)/(n sin(πd)) against the fundamental, is included.
- The residue H_n/F of one channel is the vector sum of its path weights at harmonic n over that at the fundamental, without the LO harmonic. This is the quantity of eq. (1) and (2).
- The stage errors follow eq. (1) and (2). α is the relative error of the centre pre-gain and β that of the centre post-gain.
- The LO of the Q channel leads that of the I channel by 90°, so an I/Q tone (I = cos, Q = sin) puts the wanted product at f_LO + f_BB and the third-harmonic product at 3 f_LO - f_BB. With the Q LO lagging instead, the same tone would put the wanted product at f_LO - f_BB.

## Table I

`gomsizer table1` (σA = 1 %, σφ = 1.2°, d = 0.5), HRR in dB:

| harmonic | 6P at σ | 6P at 3σ | 14P at σ | 14P at 3σ |
|---|---|---|---|---|
| 3 | 45.51 | 35.97 | 45.60 | 36.05 |
| 5 | 45.58 | 36.04 | 45.61 | 36.07 |
| 7 | 16.90 | 16.90 | 48.62 | 39.08 |
| 9 | 19.08 | 19.08 | 48.62 | 39.08 |
| 11 | 45.61 | 36.07 | 45.62 | 36.08 |
| 13 | 45.61 | 36.07 | 45.62 | 36.08 |

The 6P does not reject the 7th and 9th harmonics, so its entries are the LO harmonic's own decay, 20 log(7) and 20 log(9). The "3σ" columns feed Table I with 3σA and 3σφ, which is the form behind Fig. 7 of the paper. At σA = 1 % and 3σφ = 3.6° it gives 35.97 dB for the 6P, the 36 dB of the paper, and a hand calculation of -10 log((0.03/12)² + (0.0628/4)²) gives the same. Fed with σA unscaled it would give 36.07 dB.

## Eq. (1)

`gomsizer eq1` builds the I channel of the two-stage 6P from the pre-gain 2/5 : 3/5 : 2/5, the post-gain 4 : 5.6 : 4 and a 45° LO step, and evaluates the third-harmonic numerator and the fundamental denominator exactly in Q(√2). Both are bilinear in α and β, so four corners fix them. Scaled by 25/4 to resultant units (29 : 41 : 29), every term equals the printed one:

| term | numerator | denominator |
|---|---|---|
| 1 | 41 - 29√2 | 41 + 29√2 |
| α | 21 - 15√2 | 21 + 15√2 |
| β | 21 - 14√2 | 21 + 14√2 |
| αβ | 21 | 21 |

The series form divides the numerator by the constant denominator:

| term | series form | printed | exact Taylor |
|---|---|---|---|
| 1 | -1.4868e-4 | -1.49e-4 | -1.4868e-4 |
| α | -2.5997e-3 | -2.60e-3 | -2.5231e-3 |
| β | +1.4644e-2 | -1.46e-2 | +1.4718e-2 |
| αβ | +0.25606 | 0.256 | +0.24978 |

Differences with the paper:

- The β term of the series form is positive. The paper prints -1.46e-2, while its own numerator gives +(21 - 14√2)/(41 + 29√2).
- The second-stage suppression of 68.5 is the reciprocal of the rounded 1.46e-2 (68.49). The full series coefficient gives 68.29 and the exact Taylor coefficient 67.94.
- The series form drops the change of the denominator, so its α and αβ terms differ from the exact Taylor terms by 3 % and 2.5 %.

## Eq. (2)

`gomsizer eq2` does the same for the 14P with the pre-gain 1/5 : 1/2 : 5/8 : 3/5 : 5/8 : 1/2 : 1/5, the post-gain 4 : 3 : 4 and a 22.5° step, in the stated weights as the paper prints it:

| term | numerator | printed | denominator | printed |
|---|---|---|---|---|
| 1 | 0.010278 | 0.010 | 27.172867 | 27.17 |
| α | 3.636880 | 3.64 | 6.234622 | 6.23 |
| β | 0.005087 | 5.08e-3 | 7.845089 | 7.84 |
| αβ | 1.8 | 1.8 | 1.8 | 1.8 |

| term | series form | printed | exact Taylor |
|---|---|---|---|
| 1 | 3.7826e-4 | 3.78e-4 | 3.7826e-4 |
| α | 0.13384 | 0.134 | 0.13376 |
| β | 1.8721e-4 | 1.87e-4 | 7.8004e-5 |
| αβ | 6.6243e-2 | 6.62e-2 | 2.7583e-2 |

Differences with the paper:

- Two printed terms are truncated rather than rounded: the β numerator 5.0871e-3 (printed 5.08e-3) and the β denominator 7.8451 (printed 7.84).
- The constant 3.78e-4 agrees with the exact H3/H1. Dividing the printed, rounded numerator 0.010 by 27.17 gives 3.68e-4 instead, which is where the design review's remark on this constant comes from.
- The first-stage suppression of 7.46 is the reciprocal of the rounded 0.134. The full series coefficient gives 7.47 and the exact Taylor coefficient 7.48.
- The exact Taylor β term is 7.80e-5, less than half the series form's 1.87e-4, because the constant residue times the change of the denominator is of the same size as the numerator's own β term. Both are negligible.

## Composite and resultant

`gomsizer composite` prints the composite weight of each LO phase, the resultant in smallest integers and the residue at every odd harmonic, for any weights (`--pre`, `--post`, `--step`, `--alpha`, `--beta`).

| mixer | resultant | against the cosine ratio |
|---|---|---|
| 6P | 29 : 41 : 29 | 41/29 is 0.0297 % below √2 |
| 14P | 104 : 192 : 251 : 272 : 251 : 192 : 104 | within 0.087 % |

Normalised to the outer weight, the 14P resultant is 1 : 1.8462 : 2.4135 : 2.6154. The paper prints 2.4134 for 251/104 = 2.41346, again truncated. The paths at ±90° (1.6 each in the 6P weights, 0.8 in the 14P) lie on complementary LO phases and cancel, so they appear in neither resultant.

## Fig. 7

`gomsizer fig7` (σA = 1 %, d = 0.5), HRR3 in the 3σ form, in dB:

| 3σ phase (°) | 6P | 14P |
|---|---|---|
| 0.5 | 49.58 | 52.12 |
| 1.0 | 45.97 | 46.90 |
| 1.5 | 43.09 | 43.54 |
| 2.0 | 40.84 | 41.11 |
| 3.0 | 37.51 | 37.63 |
| 4.0 | 35.07 | 35.14 |
| 5.0 | 33.17 | 33.21 |
| 6.0 | 31.60 | 31.63 |

The 6P reaches 36 dB at 3.587° and the 14P reaches 43 dB at 1.600°, against the 3.6° and 1.6° of the paper. `gomsizer fig7 --plot FILE` draws the curves with matplotlib, which the `plot` extra installs (`pip install -e '.[plot]'`).

## Monte Carlo of the project's paths

`gomsizer montecarlo` draws the errors of our own structure with a fixed seed. Each channel has the seven active paths (k, j) with j, k in {-1, 0, +1} and k + j ≠ ±2, weighted a_j b_k with a = 2/5 : 3/5 : 2/5 and b = 5 : 7 : 5 segment units. The two signal-free positions are current-free dummy quads, which carry no signal and take no part in the draws. Each path has its own gain error. Each of the eight LO lines has its own phase error, and a quad switches at the crossing of its two complementary lines, so its phase error is the mean of the two. The I and Q channels share the LO pairs 1/5 and 3/7.

`gomsizer montecarlo` (σA = 1 % per path, 3σ = 3.6° per line, 40000 samples, seed 1):

| figure | HRR3 (dB) | HRR5 (dB) |
|---|---|---|
| mean | 42.26 | 42.34 |
| σ | 4.26 | 4.32 |
| mean - 3σ | 29.47 | 29.39 |
| power mean | 40.53 | 40.59 |
| Table I, σφ of a quad (0.85°) | 48.42 | 48.55 |
| Table I, σφ of a line (1.2°) | 45.51 | 45.58 |
| Table I 3σ form, σφ of a line | 35.97 | 36.04 |
| mean - 3σ of sets of 40, 2.5 % to 97.5 % | 26.30 to 32.57 | 25.74 to 32.45 |

The 3σ phase error per line at which a statistic reaches a target, found on the same draws:

| statistic | HRR3 | HRR5 |
|---|---|---|
| mean - 3σ of all samples reaches 36 dB | 1.731° | 1.698° |
| 2.5 % of 40-sample sets reach 36 dB | 1.204° | 1.183° |
| mean - 3σ of all samples reaches 40 dB | 1.081° | 1.081° |
| 2.5 % of 40-sample sets reach 40 dB | 0.745° | 0.780° |

These reproduce the figures of finding 5 of the design review: the power mean sits 4.98 dB below Table I fed with the line σ (review 4.9 dB), σ is 4.26 dB (4.3), and the sets of 40 spread from 26.3 to 32.6 dB (26.3 to 31.5). Our mean of 42.26 dB and mean - 3σ of 29.47 dB lie 0.6 dB above the review's 41.7 and 28.9 dB. The review's "about 1.2° for 36 dB" is the figure at which one 40-sample signoff run passes with 97.5 % confidence, whereas the distribution itself reaches 36 dB at 1.73°. We keep 1.2° per line as the LO design target, because the mismatch rows are judged on one run of 40 samples a corner.

The image rejection of the same draws has a mean of 44.33 dB and a least value of 31.44 dB.

### Table I against the power mean

Table I does not match the statistics of any of the structures we modelled from its description. With one product of an I/Q tone, each path's gain and phase errors add a quarter of σA²/n² + σφ² to the harmonic-to-fundamental power of the paper's six paths. Table I has a sixteenth. Taking the larger of the two products adds about 1.8 dB more.

| structure (`gomsizer montecarlo --structure`) | σφ fed to Table I | Table I HRR3 | power mean HRR3 | Table I above |
|---|---|---|---|---|
| six-path, 1.2° per quad, no line error | 1.2° | 45.51 | 37.67 | 7.84 dB |
| project, 3.6° at 3σ per line | quad, 0.85° | 48.42 | 40.53 | 7.89 dB |
| project, 3.6° at 3σ per line | line, 1.2° | 45.51 | 40.53 | 4.98 dB |
| nine-path (signal-free paths active), same | line, 1.2° | 45.51 | 40.51 | 5.00 dB |

The six-path row was run with `--line-3sigma-deg 0 --quad-3sigma-deg 3.6`. The mean power of one product is checked against the first-order sum of the error terms, and against 4 times Table I for the six paths, in tests/test_equations.py. A test that expects Table I within 1 dB of the six paths' power mean fails and is kept as a listed miss (an expected failure).

The statement of work accepts the Table I study when Table I, fed with σA and σφ from Monte Carlo, agrees with the simulated HRR within 3 dB. With Table I as printed and the per-quad σφ that the plan feeds it, the gap is 7.9 dB in the equation model alone. That acceptance row stays open in signoff/pending until the study exists, and the gap is named there.

## Fault predictions

`gomsizer faults` works each planted fault through the exact composite of the project's paths, with no random error.

Centre path (0, 0) cut from 7 to 5 segment units:

| case | HRR3 (dB) | HRR5 (dB) |
|---|---|---|
| no cut | 86.10 | 90.53 |
| I and Q channels | 31.58 | 36.02 |
| I channel only | 37.92 | 42.36 |

The cut in both channels breaks the 36 dB rows on HRR3. The cut in the I channel alone leaves 37.92 dB, as finding 9 of the design review predicts, so it stays a listed miss. The no-cut figure is the residue of the 41/29 approximation of √2 (-1.49e-4), reduced by the LO third harmonic.

One rppd unit of an I+ divider 10 % higher in resistance, from a DC model of the four I dividers in which every R2 returns to the floating CMI:

| unit in | I+ pair (%) | differential pair (%) | resultant (%) |
|---|---|---|---|
| IP25, R1 | -2.389 | -0.985 | +0.0050 |
| IP25, R2 | +2.554 | +1.478 | -0.0074 |
| IP35, R1 | +1.597 | +0.995 | -0.0050 |
| IP35, R2 | -1.707 | -0.653 | +0.0033 |

The planted fault draws unit IP25.1 10 % long, which the kit's rppd model turns into +9.948 % of resistance, and the model then predicts -2.377 % on the I+ pair. That is the hand calculation of the pre-gain cell note, and signoff's fault run measured -2.379 % there. The plan predicted 0.65 to 1.5 % for the pair and 0.005 to 0.015 % for the resultant. Its pair range is the differential pair (0.65 to 1.48 %); the single-ended pair that the pregain_pair rows and ratio_err_pct read moves by 1.6 to 2.6 %. The resultant moves by 0.0033 to 0.0074 %, about half the plan's range.

LO pairs and the signal-free paths:

| paths at the signal-free positions | switch units on 0/4, 1/5, 2/6, 3/7 |
|---|---|
| built active | 27, 24, 27, 24 |
| left out | 17, 24, 17, 24 |
| dummy quads | 24, 24, 24, 24 |

Built as active paths, the signal-free pairs cancel exactly and leave HRR3 unchanged (86.10 dB). With 1 % path gain error and 3.6° at 3σ per line their mismatch moves the HRR3 power mean by only 0.02 dB (40.51 against 40.53 dB). Their cost is the load step on the even LO pairs. To balance the pairs, each even pair needs 7 units of dummy switches, 3.5 units at each of its two dummy positions. How that is drawn is left to the post-gain cell.

Even LO lines late by θ against the odd ones:

| θ (°) | HRR3 exact (dB) | 20 log(2/θ) (dB) |
|---|---|---|
| 0.27 | 52.55 | 52.56 |
| 0.54 | 46.53 | 46.54 |
| 1.00 | 41.18 | 41.18 |
| 1.82 | 35.98 | 35.98 |
| 3.60 | 30.07 | 30.06 |

The exact composite follows the formula of finding 8 within 0.01 dB. The skew that a given load step causes depends on the LO buffers and is not computed here.
