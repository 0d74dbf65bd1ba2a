import argparse
import json
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

from . import equation_report, montecarlo, postgain, switches
from .corners import DEFAULT_LIMITS, CornerError, read_corners
from .equations import EquationError, parse_weights
from .kit import KitError, open_kit, snap_nm
from .lo import choice, drivers as lodrv, hrr as lohrr, model, report as lo_report, runfiles, runs
from .lo.cells import write_div2, write_logen, write_stages
from .lo.hrr import LohrrError
from .lo.structure import LogenError, load_div2, load_logen
from .measure import MeasureError
from .netlist import NetlistError
from .paths import PathError, plan
from .postgain import PostgainError, load_postgain, write_gmunit
from .pregain import PregainError, load_pregain, report, size, write_pregain, write_section
from .spice import SpiceError

DEFAULT_SIZING = "sizing/hrm6p.json"
SI_PREFIXES = {
    "T": 1e12, "G": 1e9, "M": 1e6, "meg": 1e6, "Meg": 1e6, "MEG": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
SI_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(T|G|M|[mM]eg|MEG|k|m|u|µ|n|p|f)?$")


def si_number(text):
    """10M, 2p, 2u, 1.5e-12: SI prefixes are case-sensitive, so M is mega and m is milli."""
    match = SI_NUMBER.match(text.strip())
    if match is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number (examples: 10M, 2p, 2u, 1.5e-12)")
    value = float(match.group(1))
    if match.group(2):
        value *= SI_PREFIXES[match.group(2)]
    return value


def parser():
    top = argparse.ArgumentParser(prog="gomsizer", description="Sizing for the hrm6p upconverter.")
    commands = top.add_subparsers(dest="command", required=True)

    pregain = commands.add_parser("pregain", help="size the baseband RC pre-gain dividers")
    pregain.add_argument("--fc", type=si_number, default=10e6, help="cutoff in Hz (default 10M)")
    pregain.add_argument("--c1", type=si_number, default=2e-12, help="divider capacitor in F (default 2p)")
    pregain.add_argument("--width", type=si_number, default=2e-6, help="rppd unit width in m (default 2u)")
    pregain.add_argument("--write", nargs="?", const=DEFAULT_SIZING, metavar="JSON",
                         help=f"update the pregain section of this sizing file (default {DEFAULT_SIZING})")

    post = commands.add_parser("postgain", help="segment units, path table and unit sizing of the post-gain")
    post.add_argument("--ratio", default="4,5.6,4", help="segment ratio outer,centre,outer (default 4,5.6,4)")
    post.add_argument("--write", nargs="?", const=DEFAULT_SIZING, metavar="JSON",
                      help="size IREF and V_FS by ngspice runs of the gmunit bench and update the postgain "
                           f"section of this sizing file (default {DEFAULT_SIZING})")
    post.add_argument("--budget", action="store_true",
                      help="print the current, power and noise budget of the sized paths")
    post.add_argument("--switch-widths", nargs="?", const=switches.SWITCH_WIDTHS_TEXT, metavar="UM,UM,...",
                      help="size the unit at each switch width, judge it by the gmunit rows and choose the least "
                           f"width that holds them; with --write, write that width (default "
                           f"{switches.SWITCH_WIDTHS_TEXT})")
    post.add_argument("--spec", default=switches.SIGNOFF_CONFIG,
                      help=f"signoff configuration whose gmunit rows judge the widths (default {switches.SIGNOFF_CONFIG})")
    post.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file for --budget (default {DEFAULT_SIZING})")
    post.add_argument("--limits", default=DEFAULT_LIMITS, help="limits file naming the corners")
    post.add_argument("--workdir", default="build/runs", help="folder for the ngspice runs (default build/runs)")

    netlist = commands.add_parser("netlist", help="render cell netlists from the sizing file")
    netlist.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file (default {DEFAULT_SIZING})")
    netlist.add_argument("--out", default="cells", help="output folder (default cells)")
    netlist.add_argument("--benches", default="benches", help="folder of generated benches (default benches)")

    table1 = commands.add_parser("table1", help="Table I HRR of the 6P and 14P mixers")
    table1.add_argument("--sigma-a", type=float, default=0.01, help="relative gain sigma (default 0.01)")
    phase = table1.add_mutually_exclusive_group()
    phase.add_argument("--sigma-phi", type=float, help="phase sigma in radians (default 1.2 degrees)")
    phase.add_argument("--sigma-phi-deg", type=float, help="phase sigma in degrees")
    table1.add_argument("--duty", type=float, default=0.5, help="LO duty cycle d, strictly between 0 and 1")

    composite = commands.add_parser("composite", help="composite weights and harmonic residue of any two stages")
    composite.add_argument("--pre", default="2/5,3/5,2/5", help="pre-gain weights (default 2/5,3/5,2/5)")
    composite.add_argument("--post", default="4,28/5,4", help="post-gain weights (default 4,28/5,4)")
    composite.add_argument("--step", type=float, default=45, help="LO phase step in degrees (default 45)")
    composite.add_argument("--alpha", type=float, default=0.0, help="relative error of the centre pre-gain")
    composite.add_argument("--beta", type=float, default=0.0, help="relative error of the centre post-gain")
    composite.add_argument("--up-to", type=int, default=13, help="highest odd harmonic (default 13)")
    composite.add_argument("--duty", type=float, default=0.5, help="LO duty cycle d")

    commands.add_parser("eq1", help="eq. (1) of the paper derived from the 6P weights, exact and series")
    commands.add_parser("eq2", help="eq. (2) of the paper derived from the 14P weights, exact and series")

    fig7 = commands.add_parser("fig7", help="Fig. 7: HRR3 against the 3 sigma phase error")
    fig7.add_argument("--sigma-a", type=float, default=0.01, help="relative gain sigma (default 0.01)")
    fig7.add_argument("--plot", metavar="PNG", help="also draw the figure (needs matplotlib)")

    carlo = commands.add_parser("montecarlo", help="HRR spread of a path structure from fixed-seed draws")
    carlo.add_argument("--structure", choices=tuple(montecarlo.STRUCTURES), default="project")
    carlo.add_argument("--sigma-a", type=float, default=0.01, help="relative gain sigma of a path")
    carlo.add_argument("--line-3sigma-deg", type=float, default=3.6, help="3 sigma phase of an LO line")
    carlo.add_argument("--quad-3sigma-deg", type=float, default=0.0,
                            help="3 sigma phase of a quad of its own (default 0)")
    carlo.add_argument("--samples", type=int, default=40000, help="draws (default 40000)")
    carlo.add_argument("--seed", type=int, default=1, help="seed (default 1)")

    hrr = commands.add_parser("lohrr", help="HRR3 and HRR5 from the covariance of the LO line errors")
    source = hrr.add_mutually_exclusive_group(required=True)
    source.add_argument("--runs", metavar="JSON", help="sampled line errors: a list of 8-lists, or records with "
                        "errors_deg (and corner, freq_hz) under --key")
    source.add_argument("--covariance", metavar="JSON", help="8 x 8 covariance of the line errors in deg^2")
    source.add_argument("--line-3sigma-deg", type=float, help="3 sigma of every line, with --pair-correlation")
    hrr.add_argument("--pair-correlation", type=float, help="correlation of line k with k + 4 (default 0)")
    hrr.add_argument("--key", default="samples", help="key of the records in the run file (default samples)")
    hrr.add_argument("--residual", help="systematic residual: a magnitude r in degrees (even pairs at +-r), "
                     "eight comma-separated values, or 'mean' of the samples (default zero)")
    hrr.add_argument("--sigma-a", type=float, default=0.01, help="relative gain sigma of a path (default 0.01)")
    hrr.add_argument("--draws", type=int, default=lohrr.DRAWS, help=f"draws (default {lohrr.DRAWS})")
    hrr.add_argument("--seed", type=int, default=lohrr.SEED, help=f"seed (default {lohrr.SEED})")

    faults = commands.add_parser("faults", help="HRR and ratio predictions for the planted faults")
    faults.add_argument("--unit-error", type=float, default=0.10, help="resistance step of the rppd unit")
    faults.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file (default {DEFAULT_SIZING})")
    lo = commands.add_parser("logen", help="corrector model, choice of N, L/S and unit, phase-correction table")
    lo.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file (default {DEFAULT_SIZING})")
    lo.add_argument("--runs", default=runfiles.DEFAULT_RUNS, help=f"run file (default {runfiles.DEFAULT_RUNS})")
    lo.add_argument("--driver-runs", default=lodrv.DEFAULT_RUNS,
                    help=f"line-driver study whose error and power the model takes (default {lodrv.DEFAULT_RUNS})")
    lo.add_argument("--characterise", action="store_true",
                    help="rerun every stage characterisation run (hours of ngspice) into the run file")
    lo.add_argument("--compare-bands", action="store_true",
                    help="rerun the switched-strength alternative at the comparison point into the run file")
    lo.add_argument("--cascade", action="store_true",
                    help="rerun the cascade of the sizing file at every corner, band edge and duty-cycle end, and at "
                         "every band boundary in both bands at ss_hot and ff_cold")
    lo.add_argument("--startup", action="store_true",
                    help="rerun start-up of log8 at the weakest point from power-up and from a latched ring")
    lo.add_argument("--limits", default=DEFAULT_LIMITS, help="limits file naming the corners")
    lo.add_argument("--workdir", default="build/runs", help="folder for the ngspice runs (default build/runs)")
    lo.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    bands_parser = commands.add_parser("bands", help="stored states, settling and the timed sample of the extracted "
                                                     "cascade")
    bands_parser.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file (default {DEFAULT_SIZING})")
    bands_parser.add_argument("--runs", default=runfiles.BANDS_RUNS, help=f"run file (default {runfiles.BANDS_RUNS})")
    bands_parser.add_argument("--netlists", default=str(runs.EXTRACTED_DIR),
                              help=f"extracted netlists (default {runs.EXTRACTED_DIR}, from signoff's pex)")
    bands_parser.add_argument("--states", action="store_true",
                              help="rerun the start-ups that write the stored states of the benches and the sample")
    bands_parser.add_argument("--sample", action="store_true",
                              help="rerun and time one settled mismatch sample at both band edges, one run at a time")
    bands_parser.add_argument("--decay", action="store_true",
                              help=f"run the same sample for {runs.DECAY_PERIODS} periods at both band edges and "
                                   "print each line's decay")
    bands_parser.add_argument("--solvers", action="store_true",
                              help="time the sample and a corrector bench run on each solver at both band edges, one "
                                   "run at a time")
    bands_parser.add_argument("--limits", default=DEFAULT_LIMITS, help="limits file naming the corners")
    bands_parser.add_argument("--workdir", default="build/runs", help="folder for the ngspice runs (default build/runs)")
    bands_parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    drivers = commands.add_parser("lodrv", help="the last two stages and the line drivers with mismatch")
    drivers.add_argument("--sizing", default=DEFAULT_SIZING, help=f"sizing file (default {DEFAULT_SIZING})")
    drivers.add_argument("--runs", default=lodrv.DEFAULT_RUNS, help=f"run file (default {lodrv.DEFAULT_RUNS})")
    drivers.add_argument("--logen-runs", default=runfiles.DEFAULT_RUNS,
                         help=f"run file holding the cascade runs (default {runfiles.DEFAULT_RUNS})")
    drivers.add_argument("--study", action="store_true",
                         help="rerun the study: 20 mismatch samples and one plain run at each corner and band edge")
    drivers.add_argument("--samples", type=int, default=lodrv.STUDY_SAMPLES, help="samples a point (default 20)")
    drivers.add_argument("--points", help="study only these points, such as ff_cold:432,tt:864 (f_LO in MHz)")
    drivers.add_argument("--limits", default=DEFAULT_LIMITS, help="limits file naming the corners")
    drivers.add_argument("--workdir", default="build/runs", help="folder for the ngspice runs (default build/runs)")
    drivers.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    return top


def run_bands(options):
    section = load_logen(options.sizing)
    corners = read_corners(options.limits)
    workdir = Path(options.workdir).resolve()
    cells = runs.extracted_cells(options.netlists) if (options.states or options.sample or options.decay
                                                        or options.solvers) else None
    if options.states:
        jobs = runs.state_jobs(corners, section, workdir, cells)
        runfiles.save_bands_runs(options.runs, state_runs=runs.run_all(runs.run_state, jobs, options.workers))
    # the timed runs go one at a time, so that their CPU seconds compare
    if options.sample:
        jobs = runs.extracted_jobs(corners, section, workdir, cells, runs.SAMPLE_POINTS, runs.SAMPLE_SEED)
        runfiles.save_bands_runs(options.runs, sample_runs=[runs.run_sample(job) for job in jobs])
    if options.decay:
        jobs = runs.extracted_jobs(corners, section, workdir, cells, runs.SAMPLE_POINTS, runs.SAMPLE_SEED)
        runfiles.save_bands_runs(options.runs, decay_runs=runs.run_all(runs.run_decay, jobs, options.workers))
    if options.solvers:
        jobs = [job for seed in (runs.SAMPLE_SEED, 0) for solver in runs.SOLVERS
                for job in runs.extracted_jobs(corners, section, workdir, cells, runs.SAMPLE_POINTS, seed,
                                               solver=solver)]
        runfiles.save_bands_runs(options.runs, solver_runs=[runs.run_solver(job) for job in jobs])
    print(lo_report.bands_report(runfiles.load_bands_runs(options.runs)))


def run_lodrv(options):
    section = load_logen(options.sizing)
    if options.study:
        if options.samples < lodrv.STUDY_SAMPLES:
            raise LogenError(f"the study needs at least {lodrv.STUDY_SAMPLES} samples a point")
        document = runfiles.load_runs(options.logen_runs)
        records = lodrv.study_all(read_corners(options.limits), section, document,
                                  Path(options.workdir).resolve(), options.workers, options.samples,
                                  points=lodrv.parse_points(options.points),
                                  progress=lambda done, total, r: print(f"  {done}/{total} {r['corner']} "
                                                                        f"{r['freq_hz'] / 1e6:g} MHz seed {r['seed']}",
                                                                        flush=True))
        lodrv.save_runs(options.runs, records, section["lodrv"])
    text, _ = lodrv.study_report(lodrv.load_runs(options.runs))
    print(text)


def run_logen(options):
    section = load_logen(options.sizing)
    corners = read_corners(options.limits)
    model_corners = [corners[name] for name in choice.MODEL_CORNERS]
    workdir = Path(options.workdir).resolve()
    if options.characterise:
        records = runs.run_all(runs.run_stage, runs.plan_jobs(model_corners, section, workdir), options.workers,
                               progress=lambda done, total, r: print(f"  {done}/{total} {json.dumps(r)}", flush=True))
        runfiles.save_runs(options.runs, stage_runs=records)
    if options.compare_bands:
        records = runs.run_all(runs.run_stage, runs.compare_jobs(model_corners, section, workdir), options.workers)
        runfiles.save_runs(options.runs, compare_runs=records)
    if options.cascade:
        records = runs.cascade_all(model_corners, section, options.sizing, workdir, options.workers)
        runfiles.save_runs(options.runs, cascade_runs=records)
    if options.startup:
        records = runs.startup_all(corners, section, options.sizing, workdir, options.workers)
        runfiles.save_runs(options.runs, startup_runs=records)
    document = runfiles.load_runs(options.runs)
    stage_model = model.fit(document["stage_runs"])
    drivers = model.driver_points(lodrv.load_runs(options.driver_runs), options.driver_runs)
    text, _ = lo_report.report(stage_model, section, document, options.runs, drivers)
    print(text)


def run_pregain(options):
    sizing = size(open_kit(), fc=options.fc, c1=options.c1, width=options.width)
    print(report(sizing))
    if options.write:
        write_section(options.write, sizing)
        print(f"\nwrote the pregain section of {options.write}")


def run_netlist(options):
    load_pregain(options.sizing)
    load_postgain(options.sizing)
    load_logen(options.sizing)
    load_div2(options.sizing)
    targets = [write_pregain(options.sizing, options.out)]
    targets += write_gmunit(options.sizing, options.out, options.benches)
    targets += write_stages(options.sizing, options.out)
    targets += write_div2(options.sizing, options.out, options.benches)
    targets += write_logen(options.sizing, options.out, options.benches)
    for target in targets:
        print(f"wrote {target}")


def parse_ratio(text):
    try:
        return tuple(Fraction(part.strip()) for part in text.split(","))
    except (ValueError, ZeroDivisionError):
        raise PostgainError(f"'{text}' is not a ratio such as 4,5.6,4") from None


def run_postgain(options):
    design = plan(parse_ratio(options.ratio))
    print(postgain.table_report(design))
    if options.switch_widths:
        sizing = choose_switch_width(options, design)
    elif options.write:
        sizing = postgain.size(open_kit(), read_corners(options.limits), options.workdir,
                               ratio=design.ratio)
    if options.write:
        postgain.write_section(options.write, postgain.section(sizing))
        print(f"\nchose V_FS {sizing.vfs:g} V and IREF {sizing.iref * 1e6:.1f} uA at "
              f"{sizing.sizes['switch_w_um']:g} um switches; wrote the postgain section of {options.write}")
        if not sizing.within_target:
            print(f"V_FS is held at {postgain.VFS_MIN:g} V, where the unit misses the "
                  f"{postgain.COMPRESSION_TARGET_DB:g} dB sizing target or the rails at some corner")
    if options.budget:
        section, sized = postgain.load_section(options.write or options.sizing)
        result = postgain.budget(open_kit(), read_corners(options.limits), section, sized,
                                 options.workdir)
        print()
        print(postgain.budget_report(result))


def choose_switch_width(options, design):
    widths = switches.parse_widths(options.switch_widths)
    rows, left_out = switches.read_rows(options.spec)
    kit, corners = open_kit(), read_corners(options.limits)
    points = [switches.width_point(kit, corners, options.workdir, width, design.ratio) for width in widths]
    try:
        chosen, verdicts = switches.choose_width(points, rows)
    except switches.WidthError as error:
        print()
        print(switches.width_report(error.verdicts, None, rows, left_out, options.spec))
        raise
    print()
    print(switches.width_report(verdicts, chosen, rows, left_out, options.spec))
    return chosen.point.sizing


def run_table1(options):
    if options.sigma_phi is not None:
        sigma_phi = options.sigma_phi
    elif options.sigma_phi_deg is not None:
        sigma_phi = math.radians(options.sigma_phi_deg)
    else:
        sigma_phi = math.radians(1.2)
    print(equation_report.table1_report(options.sigma_a, sigma_phi, options.duty))


def run_composite(options):
    pre = parse_weights(options.pre, "pre-gain")
    post = parse_weights(options.post, "post-gain")
    print(equation_report.composite_report(pre, post, options.step, options.alpha, options.beta,
                                     options.up_to, options.duty))


def run_fig7(options):
    print(equation_report.fig7_report(options.sigma_a))
    if options.plot:
        equation_report.fig7_plot(options.plot, options.sigma_a)
        print(f"\nwrote {options.plot}")


def run_montecarlo(options):
    print(equation_report.montecarlo_report(options.structure, options.sigma_a, options.line_3sigma_deg,
                                      options.quad_3sigma_deg, options.samples, options.seed))


def run_lohrr(options):
    residual = lohrr.parse_residual(options.residual)
    if options.pair_correlation is not None and options.line_3sigma_deg is None:
        raise LohrrError("--pair-correlation goes with --line-3sigma-deg")
    settings = dict(sigma_a=options.sigma_a, draws=options.draws, seed=options.seed)
    if options.runs:
        results = [(group.label, lohrr.hrr_from_samples(group.errors, residual, name=group.label, **settings))
                   for group in lohrr.read_run_file(options.runs, options.key)]
    else:
        if options.covariance:
            label, covariance = "covariance", lohrr.read_covariance(options.covariance)
        else:
            correlation = options.pair_correlation or 0.0
            label = f"{options.line_3sigma_deg:g} deg 3 sigma, rho {correlation:g}"
            covariance = lohrr.pair_covariance(options.line_3sigma_deg, correlation)
        results = [(label, lohrr.hrr_from_covariance(covariance, residual, **settings))]
    print(lohrr.report(results, residual))


def drawn_unit_error(sizing_path):
    """Resistance step of the pre-gain unit drawn 10 % long, as the planted fault draws it."""
    try:
        section = json.loads(open(sizing_path).read())["pregain"]
        width, length = float(section["unit_w_um"]) * 1e-6, float(section["unit_l_um"]) * 1e-6
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise EquationError(f"{sizing_path} holds no readable pregain unit ({error})") from None
    kit = open_kit()
    limits = kit.limits()
    if not (limits.rppd_min_w <= width <= limits.rppd_max_w and limits.rppd_min_l <= length <= limits.rppd_max_l):
        raise EquationError(f"{sizing_path}: the pregain unit w = {width * 1e6:g} um, l = {length * 1e6:g} um "
                            f"lies outside the kit's rppd range")
    rppd = kit.rppd()
    return rppd.resistance(width, snap_nm(1.1 * length) * 1e-9) / rppd.resistance(width, length) - 1


def run_faults(options):
    print(equation_report.faults_report(options.unit_error, drawn_unit_error(options.sizing)))


COMMANDS = {
    "pregain": run_pregain, "postgain": run_postgain, "netlist": run_netlist, "table1": run_table1,
    "composite": run_composite,
    "eq1": lambda options: print(equation_report.equation_report("eq1")),
    "eq2": lambda options: print(equation_report.equation_report("eq2")),
    "fig7": run_fig7, "montecarlo": run_montecarlo, "faults": run_faults, "logen": run_logen,
    "lohrr": run_lohrr, "lodrv": run_lodrv, "bands": run_bands,
}


def main(argv=None):
    try:
        options = parser().parse_args(argv)
    except SystemExit as exit:
        return exit.code

    try:
        COMMANDS[options.command](options)
    except (KitError, CornerError, PregainError, PathError, NetlistError, EquationError, LogenError, LohrrError,
            MeasureError, SpiceError) as error:
        print(f"gomsizer {options.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
