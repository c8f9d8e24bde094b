"""Monte Carlo study of the shifters"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import bench
from .template import LIBRARY_FILE, ROOT

FIGURES = ("vin_min_v", "delay_ps", "energy_fj", "static_na")
PAPER_FIGURES = ("delay_ps", "energy_fj", "product_js")
UNITS = {"vin_min_v": "V", "delay_ps": "ps", "energy_fj": "fJ", "static_na": "nA", "product_js": "J s"}
TITLES = {"vin_min_v": "lowest input level", "delay_ps": "delay", "energy_fj": "energy", "static_na": "static current",
          "product_js": "delay-energy product"}
# Sets whose delay spread sets a late derate, and the corner of the specification each stands for
DERATE_SETS = {"typical": "typ_1p20V_27C", "cold": "slow_1p08V_m40C"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class StudySet:
    name: str
    condition: bench.Condition
    models: str
    samples: int

    @property
    def figures(self):
        return PAPER_FIGURES if self.condition.params.get("period") else FIGURES


@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


@dataclass
class SetResult:
    study_set: StudySet
    nominal: dict
    samples: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    stopped: str = ""


def load(library_file=LIBRARY_FILE):
    """The study's sets and settings from rules/library.toml."""
    table = bench.read_toml(library_file).get("montecarlo")
    if not table or not table.get("set"):
        raise StudyError(f"{library_file} states no [[montecarlo.set]]")
    try:
        conditions = bench.conditions(library_file)
    except bench.BenchError as error:
        raise StudyError(str(error)) from error
    sets = []
    for entry in table["set"]:
        name, condition = entry.get("name"), conditions.get(entry.get("condition"))
        if not name or condition is None:
            raise StudyError(f"montecarlo set {entry!r} names no bench condition")
        if entry.get("models") not in ("mismatch", "stat"):
            raise StudyError(f"montecarlo set {name} has models {entry.get('models')!r}, not mismatch or stat")
        samples = entry.get("samples")
        if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
            raise StudyError(f"montecarlo set {name} needs at least 2 samples, not {samples!r}")
        sets.append(StudySet(name, condition, entry["models"], samples))
    for key in ("check_corner", "check_samples", "check_mean_pct", "check_sigma_pct", "paper_product_text",
                "paper_product_figure"):
        if key not in table:
            raise StudyError(f"{library_file}: [montecarlo] has no {key}")

    # Refuse garbled settings before any run, not after the study's CPU-hours
    if not isinstance(table["check_corner"], str) or not table["check_corner"]:
        raise StudyError(f"{library_file}: [montecarlo] check_corner names no corner: {table['check_corner']!r}")
    samples = table["check_samples"]
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise StudyError(f"{library_file}: [montecarlo] check_samples needs at least 2, not {samples!r}")
    for key in ("check_mean_pct", "check_sigma_pct"):
        if not positive_number(table[key]):
            raise StudyError(f"{library_file}: [montecarlo] {key} must be a number above 0, not {table[key]!r}")
    for key in ("paper_product_text", "paper_product_figure"):
        value = table[key]
        if not isinstance(value, list) or len(value) != 2 or not all(positive_number(v) for v in value):
            raise StudyError(f"{library_file}: [montecarlo] {key} must be a mean and a sigma in J s, both above 0, "
                             f"not {value!r}")
    return sets, table


def positive_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def shifter_figures(figures, prefix, names):
    """One shifter's figures of a run, or None when it did not switch at the set's level. A shifter that switched
    but lacks a figure fails the run."""
    if f"{prefix}_delay_ps" not in figures:
        return None
    found = {}
    for name in names:
        if name == "product_js":
            found[name] = figures[f"{prefix}_delay_ps"] * 1e-12 * figures[f"{prefix}_energy_fj"] * 1e-15
            continue
        if f"{prefix}_{name}" not in figures:
            raise StudyError(f"{prefix} switched but its run lacks {prefix}_{name}")
        found[name] = figures[f"{prefix}_{name}"]
    return found


def summarise(values):
    """Mean, sample sigma, least and greatest of a list of values."""
    if not values:
        return None
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else float("nan")
    least = greatest = values[0]
    for value in values[1:]:
        if value < least:
            least = value
        if value > greatest:
            greatest = value
    return Summary(count, mean, sigma, least, greatest)


def failure_bound(failures, samples):
    """95% upper bound on the failure rate: 3/n with no failure, else the one-sided Clopper-Pearson bound."""
    if samples < 1 or failures < 0 or failures > samples:
        raise StudyError(f"{failures} failures in {samples} samples cannot be bounded")
    if failures == 0:
        return min(1.0, 3.0 / samples)
    if failures == samples:
        return 1.0

    def below(rate):
        return sum(math.comb(samples, k) * rate ** k * (1 - rate) ** (samples - k) for k in range(failures + 1))

    low, high = failures / samples, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if below(middle) > 0.05:
            low = middle
        else:
            high = middle
    return high


def derate(nominal_delay, spread):
    """Late derate that covers mean plus three sigma of a delay over its nominal value, never below 1."""
    if nominal_delay is None or nominal_delay <= 0 or spread is None or math.isnan(spread.sigma):
        raise StudyError("a derate needs a nominal delay and the spread of at least two samples")
    return max(1.0, (spread.mean + 3 * spread.sigma) / nominal_delay)


def run_point(study_set, cells_text, folder, seed):
    """One run of the bench at the set's condition, nominal (no seed) or one sample; its figures and CPU time."""
    variation = study_set.models if seed is not None else ""
    text = bench.header(study_set.condition, variation, seed) + cells_text + bench.deck_body(study_set.condition)
    log, cpu = bench.run_ngspice(text, folder, f"{study_set.name} {'nominal' if seed is None else f'sample {seed}'}")
    return bench.parse(log), cpu


def run_set(study_set, cells_text, folder, jobs, samples=None):
    """The nominal point of a set, then its samples unless no shifter switches at the nominal point."""
    count = samples or study_set.samples
    folder = Path(folder) / study_set.name
    nominal, cpu = run_point(study_set, cells_text, folder / "nominal", None)
    result = SetResult(study_set, nominal, cpu_seconds=cpu)
    switching = [p for p in bench.PREFIXES if shifter_figures(nominal, p, study_set.figures) is not None]
    print(f"montecarlo: {study_set.name} nominal point, {cpu:.1f} s CPU; switching: {', '.join(switching) or 'none'}",
          file=sys.stderr)
    if not switching:
        result.stopped = f"no shifter switches at the nominal point of set {study_set.name}, so its samples were not run"
        print(f"montecarlo: {result.stopped}", file=sys.stderr)
        return result

    def one(seed):
        figures, seconds = run_point(study_set, cells_text, folder / f"sample_{seed}", seed)
        print(f"montecarlo: {study_set.name} sample {seed} of {count}, {seconds:.1f} s CPU", file=sys.stderr)
        return figures, seconds

    outcomes = bench.on_pool(one, range(1, count + 1), jobs)
    failed = [f"sample {seed}: {outcome}" for seed, outcome in enumerate(outcomes, 1) if isinstance(outcome, Exception)]
    if failed:
        raise StudyError(f"set {study_set.name} has failed runs, " + "; ".join(failed[:3]))
    result.samples = [figures for figures, _ in outcomes]
    result.cpu_seconds += sum(seconds for _, seconds in outcomes)
    return result


@dataclass
class ShifterStudy:
    prefix: str
    nominal: dict
    spreads: dict
    failures: int
    samples: int
    bound: float


def study_shifters(result):
    """For each shifter of a set: its nominal figures, the spread of each figure over the samples that switch, and
    the samples that do not switch, which count as failures and never as values."""
    found = []
    names = result.study_set.figures
    for prefix in bench.PREFIXES:
        nominal = shifter_figures(result.nominal, prefix, names)
        taken = [shifter_figures(figures, prefix, names) for figures in result.samples]
        good = [figures for figures in taken if figures is not None]
        failures = len(taken) - len(good)
        spreads = {name: summarise([figures[name] for figures in good]) for name in names}
        bound = failure_bound(failures, len(taken)) if taken else None
        found.append(ShifterStudy(prefix, nominal, spreads, failures, len(taken), bound))
    return found


def derates(results):
    """Late derate of each shifter at the corner that each derating set stands for."""
    table = {}
    for result in results:
        corner = DERATE_SETS.get(result.study_set.name)
        if corner is None or result.stopped:
            continue
        for shifter in study_shifters(result):
            if shifter.nominal is None:
                raise StudyError(f"{shifter.prefix} does not switch at the nominal point of set {result.study_set.name}")
            table[(corner, shifter.prefix)] = derate(shifter.nominal["delay_ps"], shifter.spreads["delay_ps"])
    return table


def value_text(value, name):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    if name == "product_js":
        return f"{value:.4g}"
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def write_report(results, table, check, settings, cpu_seconds, command):
    cells = dict(zip(bench.PREFIXES, bench.CELLS))
    lines = [f"Generated by {command}; rerun it rather than editing.", "",
             "Shifter bench on the netlists that signoff extract writes, one ngspice run for each sample, the sample's",
             "index as its seed. Statistics are over the samples in which a shifter switches; a sample in which it",
             "does not switch at the set's input level counts as a failure. Sigma is the sample standard deviation.",
             "The failure bound is a one-sided 95% upper bound on the failure rate: 3/n with no failure, else the",
             "Clopper-Pearson bound.", ""]
    for result in results:
        study_set = result.study_set
        condition = study_set.condition
        lines.append(f"Set {study_set.name}: {study_set.models} models at {condition.process}, {condition.temp:g} C, "
                     f"VDD {condition.vdd:g} V, input {condition.vddl:g} V"
                     + (f", period {condition.params['period'] * 1e9:g} ns" if "period" in condition.params else "")
                     + f", {len(result.samples)} samples, {result.cpu_seconds / 60:.1f} CPU-minutes")
        if result.stopped:
            lines += [f"  stopped: {result.stopped}", ""]
            continue
        lines.append(f"  {'cell':<10} {'figure':<11} {'nominal':>10} {'mean':>10} {'sigma':>10} {'least':>10} "
                     f"{'greatest':>10}")
        for shifter in study_shifters(result):
            if shifter.nominal is None:
                lines.append(f"  {cells[shifter.prefix]:<10} does not switch at the nominal point")
            for name in study_set.figures:
                spread = shifter.spreads[name]
                nominal = shifter.nominal.get(name) if shifter.nominal else None
                values = [nominal] + ([spread.mean, spread.sigma, spread.least, spread.greatest] if spread else [None] * 4)
                lines.append(f"  {cells[shifter.prefix]:<10} {name:<11} "
                             + " ".join(f"{value_text(v, name):>10}" for v in values))
            lines.append(f"  {cells[shifter.prefix]:<10} {'failures':<11} {shifter.failures} of {shifter.samples}, "
                         f"bound {shifter.bound:.4f}")
        lines.append("")

    paper = next((r for r in results if r.study_set.name == "paper" and not r.stopped), None)
    text_mean, text_sigma = settings["paper_product_text"]
    figure_mean, figure_sigma = settings["paper_product_figure"]
    lines += ["Delay-energy product beside the paper's 500-point Monte Carlo (Section IV), whose text and Fig. 7 disagree:",
              f"  paper, text       mean {text_mean:.4g} J s, sigma {text_sigma:.4g} J s",
              f"  paper, Fig. 7     mean {figure_mean:.4g} J s, sigma {figure_sigma:.4g} J s"]
    if paper:
        for shifter in study_shifters(paper):
            spread = shifter.spreads["product_js"]
            if spread:
                lines.append(f"  {cells[shifter.prefix]:<17} mean {spread.mean:.4g} J s, sigma {spread.sigma:.4g} J s")
    else:
        lines.append("  the paper set was not run")
    lines += ["", "Late derates for the block: mean plus three sigma of the delay over the nominal delay"]
    for (corner, prefix), value in sorted(table.items()):
        lines.append(f"  {cells[prefix]:<10} {corner:<16} {value:.4f}")
    lines += ["", check or "Second check against signoff sim: not run (--no-check)", "",
              f"CPU time of the study: {cpu_seconds / 60:.1f} minutes"]
    return "\n".join(lines) + "\n"


def write_derates(table, path, command):
    lines = [f"# Generated by {command}; rerun it rather than editing",
             "# Late cell derate of each shifter at a corner, mean plus three sigma of its delay over its nominal delay"]
    cells = dict(zip(bench.PREFIXES, bench.CELLS))
    for (corner, prefix), value in sorted(table.items()):
        lines.append(f"set shifter_derate({corner},{cells[prefix]}) {value:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_samples(result, path):
    names = sorted({name for figures in result.samples for name in figures})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample"] + names)
        for seed, figures in enumerate(result.samples, 1):
            writer.writerow([seed] + [figures.get(name, "") for name in names])


def histograms(results, folder):
    """One picture for each set and figure, with the three shifters' samples overlaid."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    cells = dict(zip(bench.PREFIXES, bench.CELLS))
    for result in results:
        if result.stopped:
            continue
        shifters = study_shifters(result)
        for name in result.study_set.figures:
            figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
            for shifter in shifters:
                values = [shifter_figures(f, shifter.prefix, result.study_set.figures) for f in result.samples]
                values = [v[name] for v in values if v is not None]
                if values:
                    axes.hist(values, bins=20, alpha=0.6, label=f"{cells[shifter.prefix]} ({len(values)})")
            axes.set_xlabel(f"{TITLES[name]} ({UNITS[name]})")
            axes.set_ylabel("samples")
            axes.set_title(f"{result.study_set.name} set, {len(result.samples)} samples", fontsize=10)
            axes.legend(fontsize=8)
            figure.tight_layout()
            path = Path(folder) / f"mc_{result.study_set.name}_{name}.png"
            figure.savefig(path, metadata={"Software": None})
            pyplot.close(figure)
            written.append(path)
    return written


SIM_SAMPLE = re.compile(r"_sample_(\d+)$")


def signoff_spread(corner, samples, figure="rsc_delay_ps", out=None, jobs=None):
    """The spread of one figure over the samples of a signoff sim at a corner, from the run logs it leaves in out."""
    out = Path(out or ROOT / "build" / "montecarlo" / "signoff_sim").resolve()

    # Name the sim's own folder, because a signoff run leaves its samples of the same corner elsewhere
    command = ["signoff", "sim", "signoff/gatespacing.toml", "shifter", "--samples", str(samples), "--corner", corner,
               "--out", str(out)]
    if jobs:
        command += ["-j", str(jobs)]
    print(f"montecarlo: {' '.join(command)}", file=sys.stderr)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot run signoff: {error}") from error
    if result.returncode != 0:
        raise StudyError(f"signoff sim exited with {result.returncode}: {(result.stderr or result.stdout)[-500:]}")

    # Read the figure from each sample run
    folder = out / "spec" / "shifter"
    runs = sorted(p for p in folder.glob(f"{corner}_sample_*") if SIM_SAMPLE.search(p.name))
    if len(runs) != samples:
        raise StudyError(f"signoff sim left {len(runs)} sample runs of {corner} in {folder}, not {samples}")
    values = []
    for run in runs:
        log = run / "run.log"
        try:
            figures = bench.parse(log.read_text(errors="replace"))
        except OSError as error:
            raise StudyError(f"cannot read {log}: {error.strerror}") from error
        except bench.BenchError as error:
            raise StudyError(f"{log}: {error}") from error
        if figure not in figures:
            raise StudyError(f"{log} has no {figure}")
        values.append(figures[figure])
    print(f"montecarlo: read {figure} from {len(runs)} sample runs of {corner} in {folder}", file=sys.stderr)
    return summarise(values)


def compare(ours, theirs, mean_pct, sigma_pct):
    """Hold the study's spread to signoff's: the mean within mean_pct and the sigma within sigma_pct."""
    for source, spread in (("the typical set", ours), ("signoff sim", theirs)):
        if spread is None:
            raise StudyError(f"{source} gave no ls_rsc_x1 delay for the second check")
        if not (spread.mean > 0 and spread.sigma > 0):
            raise StudyError(f"{source} gave ls_rsc_x1 a delay mean of {spread.mean} ps and a sigma of "
                             f"{spread.sigma} ps over {spread.count} samples, but the second check needs both above 0")
    mean_off = abs(ours.mean - theirs.mean) / theirs.mean * 100
    sigma_off = abs(ours.sigma - theirs.sigma) / theirs.sigma * 100
    passed = mean_off <= mean_pct and sigma_off <= sigma_pct
    text = (f"Second check of the typical set against signoff sim --samples {theirs.count}, ls_rsc_x1 delay: "
            f"mean {ours.mean:.1f} against {theirs.mean:.1f} ps ({mean_off:.1f}%, at most {mean_pct}%), "
            f"sigma {ours.sigma:.2f} against {theirs.sigma:.2f} ps ({sigma_off:.1f}%, at most {sigma_pct}%): "
            f"{'agrees' if passed else 'DISAGREES'}")
    return passed, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gatespacing.montecarlo")
    parser.add_argument("sets", nargs="*", help="set names (default: every set of rules/library.toml)")
    parser.add_argument("--samples", type=int, help="samples in every set instead of the stated ones")
    parser.add_argument("--folder", default=str(ROOT / "build" / "montecarlo"), help="one run folder per run under it")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--report", help="write the report here")
    parser.add_argument("--images", help="write the histograms into this folder")
    parser.add_argument("--derates", help="write the block's derates into this Tcl file")
    parser.add_argument("--no-check", action="store_true", help="leave out the second check against signoff sim")
    arguments = parser.parse_args(argv)
    command = "python -m gatespacing.montecarlo (make montecarlo)"

    try:
        sets, settings = load()
        if arguments.samples is not None and arguments.samples < 2:
            raise StudyError(f"--samples needs at least 2, not {arguments.samples}")
        unknown = [name for name in arguments.sets if name not in {s.name for s in sets}]
        if unknown:
            raise StudyError(f"unknown sets: {', '.join(unknown)}")
        chosen = [s for s in sets if not arguments.sets or s.name in arguments.sets]
        cells_text = bench.cell_netlists("extracted")
        results = []
        for study_set in chosen:
            result = run_set(study_set, cells_text, arguments.folder, arguments.jobs, arguments.samples)
            if result.samples:
                write_samples(result, Path(arguments.folder) / f"{study_set.name}.csv")
            results.append(result)
        table = derates(results)
        cpu = sum(r.cpu_seconds for r in results)

        check, passed = "", True
        typical = next((r for r in results if r.study_set.name == "typical" and not r.stopped), None)
        if not arguments.no_check and typical is not None:
            ours = next(s for s in study_shifters(typical) if s.prefix == "rsc").spreads["delay_ps"]
            theirs = signoff_spread(settings["check_corner"], settings["check_samples"],
                                    out=Path(arguments.folder) / "signoff_sim", jobs=arguments.jobs)
            passed, check = compare(ours, theirs, settings["check_mean_pct"], settings["check_sigma_pct"])
            print(f"montecarlo: {check}", file=sys.stderr)
    except (StudyError, bench.BenchError) as error:
        print(f"montecarlo: error: {error}", file=sys.stderr)
        return 2

    text = write_report(results, table, check, settings, cpu, command)
    print(text)
    print(f"montecarlo: {cpu / 60:.1f} CPU-minutes in all", file=sys.stderr)
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    if arguments.images:
        Path(arguments.images).mkdir(parents=True, exist_ok=True)
        for path in histograms(results, arguments.images):
            print(f"montecarlo: wrote {path}", file=sys.stderr)
    if arguments.derates:
        write_derates(table, arguments.derates, command)
    if not passed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
