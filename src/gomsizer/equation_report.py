import math
from numbers import Real

import numpy as np

from .equations import (GAIN_SIGMA_MAX, HARMONICS, PHASE_SIGMA_MAX, PRE_6P, SEGMENT_UNITS, SET_SIZE, SETS, STEP_6P,
                        TABLE1, db_text,
                        EquationError, agreement, at_printed_precision, check_duty, check_harmonic, check_sigma,
                        check_step, check_weights, composite, equation, fig7_phase, hrr_db, line_count, lo_harmonic,
                        lo_loads, power_db, residue, resultant, table1_db, two_stage_paths, worst_harmonic)
from .montecarlo import (STRUCTURES, Draws, first_order_power, monte_carlo, phase_for_floor,
                         rppd_fault, segment_cut_gains, skew_lines, structure_paths)


# REPORTS

def table1_report(sigma_a, sigma_phi, duty=0.5):
    check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    check_sigma(sigma_phi, "sigma phi", PHASE_SIGMA_MAX)
    check_duty(duty)
    lines = [
        "Table I of the white-space transmitter paper, HRR in dB",
        f"d = {duty:.3f}   sigma A = {sigma_a * 100:.3f} %   "
        f"sigma phi = {sigma_phi:.6f} rad ({math.degrees(sigma_phi):.4f} deg)",
        "",
        "  harmonic     6P at sigma  6P at 3 sigma   14P at sigma  14P at 3 sigma",
    ]
    worst = {mixer: {} for mixer in TABLE1}
    for n in HARMONICS:
        row = f"  {n:8d}"
        for mixer in TABLE1:
            plain = table1_db(mixer, n, sigma_a, sigma_phi, duty)
            three = table1_db(mixer, n, sigma_a, sigma_phi, duty, three_sigma=True)
            worst[mixer][n] = three
            mark = "*" if TABLE1[mixer][n] is None else " "
            row += f"     {db_text(plain, 8)}{mark}     {db_text(three, 8)}{mark}"
        lines.append(row)
    lines.append("")
    for mixer in TABLE1:
        n, value = worst_harmonic(worst[mixer])
        lines.append(f"  worst harmonic of the {mixer} at 3 sigma: HRR{n} = {db_text(value).strip()} dB")
    lines.append("  * not rejected by the 6P, so Table I gives the LO harmonic's own decay")
    return "\n".join(lines)


def composite_report(pre, post, step, alpha=0.0, beta=0.0, up_to=13, duty=0.5):
    pre = check_weights(pre, "pre-gain")
    post = check_weights(post, "post-gain")
    check_step(step)
    check_duty(duty)
    for value, name in ((alpha, "alpha"), (beta, "beta")):
        if not isinstance(value, Real) or not math.isfinite(value) or value <= -1:
            raise EquationError(f"{name} must be a finite relative error above -1, got {value!r}")
    check_harmonic(up_to)
    weights = composite(pre, post)
    integers, scale = resultant(pre, post, step)
    outer = max(integers)
    ideal = {m: math.cos(math.radians(m * step)) / math.cos(math.radians(outer * step)) for m in integers}
    lines = [
        f"composite of pre-gain {' : '.join(str(x) for x in pre)} and post-gain "
        f"{' : '.join(str(x) for x in post)}, LO step {step:g} deg",
        "",
        "  phase (deg)   composite   resultant   against outer   cos ratio   error (%)",
    ]
    for m, weight in weights.items():
        angle = m * step
        if m in integers:
            relative = integers[m] / integers[outer]
            lines.append(f"  {angle:+11.2f}   {float(weight):9.4f}   {float(integers[m]):9.4f}   "
                         f"{float(relative):13.4f}   {ideal[m]:9.4f}   {(float(relative) / ideal[m] - 1) * 100:+9.4f}")
        elif abs(abs(angle) - 90) < 1e-9 and weights.get(-m) == weight:
            lines.append(f"  {angle:+11.2f}   {float(weight):9.4f}   signal-free: the mirror path at "
                         f"{-angle:+.2f} cancels it")
        else:
            lines.append(f"  {angle:+11.2f}   {float(weight):9.4f}   at or beyond 90 deg, outside the resultant")
    paths = two_stage_paths(pre, post, step, channels=("I",), signal_free="active")
    lines += [
        "",
        f"  resultant scale {scale}, stage errors alpha = {alpha:g}, beta = {beta:g}",
        "",
        "  harmonic   H_n/F (real)    H_n/F (imag)   residue (dB)   with LO harmonic at d (dB)",
    ]
    for n in range(3, up_to + 1, 2):
        value = residue(paths, n, step, alpha=alpha, beta=beta)
        size = abs(value)
        with_lo = size * abs(lo_harmonic(n, duty))
        lines.append(f"  {n:8d}   {value.real:+.6e}   {value.imag:+.6e}   {db_text(power_db(size ** 2), 12)}"
                     f"   {db_text(power_db(with_lo ** 2), 12)}")
    return "\n".join(lines)


def equation_report(name):
    eq = equation(name)
    mixer = "6P" if name == "eq1" else "14P"
    terms = ("1", "alpha", "beta", "alpha beta")
    lines = [f"{name}: third-harmonic residue of the two-stage {mixer}, derived from the paper's weights", ""]
    if name == "eq1":
        lines.append(f"  written in resultant units (composite times {eq.scale}), exact in Q(sqrt 2)")
        lines.append("")
        lines.append("  term          numerator derived   printed          denominator derived   printed")
        for term, num, num_p, den, den_p in zip(terms, eq.numerator.terms(), eq.printed_numerator,
                                                eq.denominator.terms(), eq.printed_denominator):
            lines.append(f"  {term:12}  {num.text():18}  {num_p.text():15}  {den.text():20}  {den_p.text():12}"
                         f"  {'equal' if (num, den) == (num_p, den_p) else 'DIFFERENT'}")
    else:
        lines.append("  written in the stated weights, as the paper prints it")
        lines.append("")
        lines.append("  term          numerator   printed   agreement    denominator   printed   agreement")
        for term, num, num_p, den, den_p in zip(terms, eq.numerator.terms(), eq.printed_numerator,
                                                eq.denominator.terms(), eq.printed_denominator):
            lines.append(f"  {term:12}  {float(num):9.6f}   {num_p:7}   {agreement(float(num), num_p):9}    "
                         f"{float(den):11.6f}   {den_p:7}   {agreement(float(den), den_p)}")
    lines += ["", "  term          series form     printed      agreement   exact Taylor"]
    for term, value, printed, exact in zip(terms, eq.series.terms(), eq.printed_series, eq.taylor.terms()):
        lines.append(f"  {term:12}  {value:+.4e}     {printed:>10}   {agreement(value, printed):9}   {exact:+.4e}")
    suppressed = eq.series.terms()[eq.suppressed]
    rounded = at_printed_precision(suppressed, eq.printed_series[eq.suppressed])
    exact = eq.taylor.terms()[eq.suppressed]
    stage = "first" if eq.suppressed == 1 else "second"
    lines += [
        "",
        f"  suppression of the {stage}-stage error (1 / coefficient), printed {eq.printed_suppression}",
        f"    {'series form, coefficient at printed precision':50}{1 / abs(rounded):8.2f}   "
        f"{agreement(1 / abs(rounded), eq.printed_suppression)}",
        f"    {'series form, full coefficient':50}{1 / abs(suppressed):8.2f}   "
        f"{agreement(1 / abs(suppressed), eq.printed_suppression)}",
        f"    {'exact Taylor coefficient':50}{1 / abs(exact):8.2f}   "
        f"{agreement(1 / abs(exact), eq.printed_suppression)}",
    ]
    return "\n".join(lines)


FIG7_PHASES = tuple(x / 2 for x in range(1, 13))  # 3 sigma phase in degrees


def fig7_rows(sigma_a=0.01, duty=0.5, phases=FIG7_PHASES):
    return [(phase, *(table1_db(mixer, 3, sigma_a, math.radians(phase) / 3, duty, three_sigma=True)
                      for mixer in ("6P", "14P"))) for phase in phases]


def fig7_report(sigma_a=0.01, duty=0.5):
    check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    lines = [
        f"Fig. 7: HRR3 at 3 sigma against the 3 sigma LO phase error, sigma A = {sigma_a * 100:g} %, d = {duty:g}",
        "",
        "  3 sigma phase (deg)   6P HRR3 (dB)   14P HRR3 (dB)",
    ]
    for phase, six, fourteen in fig7_rows(sigma_a, duty):
        lines.append(f"  {phase:19.2f}   {six:12.2f}   {fourteen:13.2f}")
    lines += [
        "",
        f"  6P reaches 36 dB at a 3 sigma phase error of {fig7_phase('6P', 36, sigma_a, duty):.3f} deg (paper 3.6)",
        f"  14P reaches 43 dB at a 3 sigma phase error of {fig7_phase('14P', 43, sigma_a, duty):.3f} deg (paper 1.6)",
    ]
    return "\n".join(lines)


def fig7_plot(path, sigma_a=0.01, duty=0.5):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise EquationError("the plot needs matplotlib, the project's 'plot' extra "
                            "(pip install -e '.[plot]')") from None
    phases = np.linspace(0.25, 6, 116)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for mixer, target in (("6P", 36), ("14P", 43)):
        values = [table1_db(mixer, 3, sigma_a, math.radians(x) / 3, duty, three_sigma=True) for x in phases]
        axes.plot(phases, values, label=f"{mixer}-HRM")
        crossing = fig7_phase(mixer, target, sigma_a, duty)
        axes.plot([crossing], [target], "o", color=axes.lines[-1].get_color())
        axes.annotate(f"{target} dB at {crossing:.2f} deg", (crossing, target), textcoords="offset points",
                      xytext=(8, 6))
    axes.set_xlabel("3 sigma LO phase error (deg)")
    axes.set_ylabel("HRR3 (dB)")
    axes.set_title(f"Table I HRR3 at 3 sigma, sigma A = {sigma_a * 100:g} %")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def montecarlo_report(structure="project", sigma_a=0.01, line_3sigma_deg=3.6, quad_3sigma_deg=0.0,
                      samples=40000, seed=1, targets=(36.0, 40.0), duty=0.5):
    paths, step = structure_paths(structure)
    draws = Draws.make(paths, line_count(step), samples, seed)
    limit = 3 * math.degrees(PHASE_SIGMA_MAX)
    sigma_line = math.radians(check_sigma(line_3sigma_deg, "3 sigma line phase error in degrees", limit)) / 3
    sigma_quad = math.radians(check_sigma(quad_3sigma_deg, "3 sigma quad phase error in degrees", limit)) / 3
    spreads, image = monte_carlo(paths, step, draws, sigma_a, sigma_line, sigma_quad, duty=duty)
    # Table I takes the phase error of a quad, which is the mean of its two independent lines
    sigma_phi = math.sqrt(sigma_line ** 2 / 2 + sigma_quad ** 2)
    active = sum(1 for p in paths if p.role != "dummy")
    lines = [
        f"equation Monte Carlo, {structure}: {STRUCTURES[structure]}",
        f"{active} paths carrying current, {len(paths) - active} dummy quads, {line_count(step)} LO lines, "
        f"{samples} samples, seed {seed}, d = {duty:g}",
        f"sigma A per path {sigma_a * 100:.3f} %, 3 sigma phase per line {line_3sigma_deg:.3f} deg, "
        f"per quad of its own {quad_3sigma_deg:.3f} deg, so sigma phi of a quad {math.degrees(sigma_phi):.4f} deg",
        "",
        "  HRR (dB)                                  HRR3      HRR5",
    ]

    def row(label, values):
        lines.append(f"  {label:40}" + "".join(f"{db_text(v, 8)}  " for v in values))

    order = sorted(spreads)
    row("mean of dB", [spreads[n].mean for n in order])
    row("sigma of dB", [spreads[n].sigma for n in order])
    row("mean - 3 sigma", [spreads[n].floor for n in order])
    row("power mean", [spreads[n].power_mean for n in order])
    row("Table I at sigma A, sigma phi of a quad", [table1_db("6P", n, sigma_a, sigma_phi, duty) for n in order])
    row("Table I at sigma A, sigma phi of a line", [table1_db("6P", n, sigma_a, sigma_line, duty) for n in order])
    row("first order, the larger mean of the two",
        [power_db(max(first_order_power(paths, step, n, sigma_a, sigma_line, sigma_quad, duty))) for n in order])
    row("Table I 3 sigma form, quad", [table1_db("6P", n, sigma_a, sigma_phi, duty, True) for n in order])
    row("Table I 3 sigma form, line", [table1_db("6P", n, sigma_a, sigma_line, duty, True) for n in order])
    lines.append("")
    sets = len(spreads[order[0]].set_floors())
    enough = sets >= SETS
    if enough:
        lines.append(f"  mean - 3 sigma of {sets} sets of {SET_SIZE} samples")
        for label, q in (("least", 0), ("2.5 %", 2.5), ("median", 50), ("97.5 %", 97.5), ("greatest", 100)):
            row(label, [float(np.percentile(spreads[n].set_floors(), q)) for n in order])
    else:
        lines.append(f"  sets of {SET_SIZE}: not reported, {samples} samples make {sets} "
                     f"and a 2.5 % point needs {SETS}")
    lines += ["", f"  image rejection: mean {image.mean:.2f} dB, least {float(np.min(image.hrr_db)):.2f} dB", ""]
    lines.append("  3 sigma phase error per line (deg) at which          HRR3      HRR5")
    unreached = False
    for target in targets:
        statistics = [("floor", f"mean - 3 sigma reaches {target:g} dB")]
        if enough:
            statistics.append(("set", f"2.5 % of 40-sample sets reach {target:g} dB"))
        for statistic, label in statistics:
            values = [phase_for_floor(paths, step, draws, sigma_a, target, n, statistic, duty, sigma_quad)
                      for n in order]
            unreached = unreached or None in values
            lines.append(f"  {label:48}" + "".join(
                f"{'none':>8}  " if v is None else f"{v:8.3f}  " for v in values))
    if unreached:
        lines.append("  none: the other errors alone keep the statistic below the target")
    return "\n".join(lines)


def faults_report(unit_error=0.10, drawn_unit_error=None, sigma_a=0.01, line_3sigma_deg=3.6,
                  samples=40000, seed=1):
    paths, step = structure_paths("project")
    lines = ["fault predictions, exact composite of the project's paths, no random error", ""]

    # centre-path segment cut
    lines.append("  centre path (0, 0) cut from 7 to 5 segment units      HRR3 (dB)   HRR5 (dB)")
    cases = (("none", ()), ("I and Q channels", ("I", "Q")), ("I channel only", ("I",)))
    for label, channels in cases:
        gains = segment_cut_gains(paths, 7, 5, channels)
        lines.append(f"    {label:50}{db_text(hrr_db(paths, 3, step, path_gain=gains), 9)}   "
                     f"{db_text(hrr_db(paths, 5, step, path_gain=gains), 9)}")

    # rppd unit
    errors = [("unit resistance +%g %%" % (unit_error * 100), unit_error)]
    if drawn_unit_error is not None:
        errors.append((f"drawn 10 % long, resistance {drawn_unit_error * 100:+.3f} %", drawn_unit_error))
    for label, error in errors:
        lines += ["", f"  one rppd unit of an I+ divider, {label}",
                  "    unit in     I+ pair (%)   differential pair (%)   resultant (%)   CMI / input"]
        for divider in ("IP25", "IP35"):
            for resistor in ("R1", "R2"):
                fault = rppd_fault(error, divider, resistor)
                lines.append(f"    {divider} {resistor}   {fault.pair_pct:+11.3f}   {fault.differential_pct:+21.3f}   "
                             f"{fault.resultant_pct:+13.5f}   {fault.common:+.5f}")

    # signal-free paths and LO load
    lines += ["", "  switch units on each LO pair"]
    variants = (("active", "signal-free paths built active"), ("omit", "signal-free paths left out"),
                ("dummy", "dummy quads at the signal-free positions"))
    for variant, label in variants:
        loads = lo_loads(two_stage_paths(PRE_6P, SEGMENT_UNITS, STEP_6P, signal_free=variant))
        text = "   ".join(f"{a}/{b}: {float(units):g}" for (a, b), units in loads.items())
        lines.append(f"    {label:42} {text}")
    built = two_stage_paths(PRE_6P, SEGMENT_UNITS, STEP_6P, signal_free="active")
    lines.append(f"    HRR3 with no error: built active {db_text(hrr_db(built, 3, step)).strip()} dB, "
                 f"project {db_text(hrr_db(paths, 3, step)).strip()} dB")
    sigma_line = math.radians(line_3sigma_deg) / 3
    for label, structure in (("project", paths), ("built active", built)):
        draws = Draws.make(structure, line_count(step), samples, seed)
        spreads, _ = monte_carlo(structure, step, draws, sigma_a, sigma_line)
        lines.append(f"    {label:13} sigma A {sigma_a * 100:g} %, 3 sigma line {line_3sigma_deg:g} deg: "
                     f"HRR3 power mean {spreads[3].power_mean:.2f} dB, mean - 3 sigma {spreads[3].floor:.2f} dB")

    lines += ["", "  even LO lines late by theta against the odd ones",
              "    theta (deg)   HRR3 exact (dB)   20 log(2/theta) (dB)"]
    for theta in (0.27, 0.54, 1.0, 1.82, 3.6):
        exact = hrr_db(paths, 3, step, line_phase=skew_lines(step, math.radians(theta)))
        lines.append(f"    {theta:11.2f}   {exact:15.2f}   {20 * math.log10(2 / math.radians(theta)):20.2f}")
    return "\n".join(lines)
