# HRR from the LO line errors

We judge every LO design by its effect on HRR, not by a phase error per line. The LO must give HRR3 and HRR5 of at least 39 dB as mean - 3σ of their distribution in dB, at every corner and band edge. The binding rows ask for 36 dB of a 40-sample `mc` set, and at 39 dB over the full distribution the 2.5 % point of such sets sits near 36 dB (table below). The guide figure is 0.27° σ per quad, where a quad's error is the mean of lines k and k + 4. That is 1.15° per line at 3σ when the lines are independent, and 0.81° when line k + 4 moves with line k, as it does at ff_cold and 432 MHz (the design review, finding 17).

`gomsizer lohrr` computes the measure. It draws the eight line errors from a normal distribution with the given covariance about the systematic residual, draws each path gain with its own σ, and passes both through `sample_sidebands` of the project's paths (seven active paths a channel and the dummy quads). The wanted product is at f_LO + f_BB and HRR_n takes the larger product at n f_LO ± f_BB, as in the equation Monte Carlo of `gomsizer montecarlo`. Every group of a run is drawn from the same unit normals (40000 draws, seed 1 by default), so groups differ only by their errors.

## Inputs

| input | option | form |
|---|---|---|
| sampled line errors | `--runs FILE` | JSON, a list of 8-lists, or an object whose key `--key` (default `samples`) holds records with `errors_deg` (8 values in degrees) and, optionally, `corner` and `freq_hz` |
| covariance | `--covariance FILE` | JSON, an 8 x 8 list in deg², symmetric and positive semi-definite |
| synthetic covariance | `--line-3sigma-deg X --pair-correlation rho` | every line at X/3 σ, line k correlated with k + 4 by rho and with no other |
| systematic residual | `--residual` | a magnitude r in degrees, eight comma-separated values, or `mean` of the samples (default zero) |
| path gain σ | `--sigma-a` | relative, default 0.01 |

Records are grouped by (corner, freq_hz), and each group needs at least 20 samples. From each group we form the sample covariance and average it over the eight rotations of the lines, because the LO is rotation-symmetric and 20 to 40 samples leave each raw entry noisy. The report prints the raw and the averaged σ of every line, the correlation of line k with k + 4, and the resulting σ of each quad. A covariance given directly is used as it stands.

A sampled covariance is singular, because the phase error of each line is taken against the mean of all eight, and so is the corrector model's. The draws take the Cholesky factor of the covariance with 2e-9 of its trace added on the diagonal, which makes it positive definite, so that the factor is unique and the same seed draws the same samples whatever BLAS kernel the processor gets (tests/test_lohrr.py runs two forced OpenBLAS kernels); the diagonal adds 1.6e-8 of the mean line variance to each line's variance. A covariance is refused when it is not symmetric to 1e-9 of its largest entry or when its least eigenvalue is below -1e-9 times the largest.

A single magnitude r puts the residual in the divider's duty-cycle pattern, with lines 0 and 4 at +r, lines 2 and 6 at -r and the odd lines at zero. When no residual is given the report says that it is taken as zero. The sample mean is printed for every group but enters the draws only with `--residual mean`, since the mean of 20 to 40 samples carries their random error as well.

## Results

For HRR3 and HRR5 the command prints the mean, σ and mean - 3σ over every draw, and the 2.5 % point of mean - 3σ over sets of 40 draws. The worse harmonic of each group is judged against 39 dB with "pass" or "miss", and the last line names the least of all groups. The command prints the verdict and exits with 0 either way. A file or covariance that cannot be read or is out of range stops the command with an error and exit status 2.

Other code calls `lohrr.hrr_from_samples(errors, residual_deg=None, sigma_a=0.01)` with an S x 8 array in degrees, or `lohrr.hrr_from_covariance(covariance_deg2, residual_deg=None, sigma_a=0.01)`. Each returns an `LoHrr` whose `harmonics[n]` give `mean`, `sigma`, `floor` (mean - 3σ) and `set_point`, with `worst()` and `passes`.

The table below comes from `gomsizer lohrr --line-3sigma-deg X --pair-correlation rho --residual 0.15` with the default 1 % path gain σ, 40000 draws and seed 1, run on the tree that commit 170e951 added the command in.

| 3σ per line | rho | HRR3 mean - 3σ | HRR5 mean - 3σ | HRR3 set 2.5 % | HRR5 set 2.5 % | verdict |
|---|---|---|---|---|---|---|
| 1.15° | 0 | 39.10 dB | 38.94 dB | 36.26 dB | 35.83 dB | miss |
| 1.15° | 1 | 36.31 dB | 36.19 dB | 33.11 dB | 33.20 dB | miss |
| 0.81° | 1 | 39.03 dB | 39.13 dB | 36.10 dB | 36.32 dB | pass |

The paired lines cost 2.8 dB at the same σ per line, as finding 17 predicts. At the guide figure both forms sit within 0.1 dB of the target, with HRR5 just below it for independent lines. We ran seeds 1 to 6 of that case, and mean - 3σ of HRR5 moved between 38.94 and 39.14 dB, so a design that meets the target by less than about 0.2 dB is not distinguished from one that misses it.
