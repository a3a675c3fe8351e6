import argparse
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import optuna

from grelna import optimise

ROOT = Path(__file__).resolve().parents[2]
SAMPLERS = ("tpe", "random")


def runs_of(folder):
    """The ngspice runs of a trial, one log each."""
    return len(list(Path(folder).rglob("ngspice.out")))


def study(arguments):
    sampler, seed, options = arguments
    runs = Path(options["out"]) / f"{sampler}_seed{seed}"
    search = optimise.Search(options["design"], options["limits"], options["tables"], runs, options["benches"],
                             options["trials"], seed, sampler=sampler, ip3_count=options["ip3_corners"],
                             progress=lambda line: None, out=lambda line: None)
    search.run()
    history = []
    for trial in sorted(search.study.get_trials(deepcopy=False), key=lambda item: item.number):
        value = trial.value if trial.state == optuna.trial.TrialState.COMPLETE else None
        history.append((trial.number, runs_of(runs / f"trial_{trial.number:04d}"), value))
    return sampler, seed, history


def reach(history, threshold):
    """The ngspice runs up to and with the first trial whose margin reaches the threshold, None where none does."""
    total = 0
    for _, runs, value in history:
        total += runs
        if value is not None and value >= threshold:
            return total
    return None


def mean(values):
    return sum(values) / len(values)


def main():
    parser = argparse.ArgumentParser(description="TPE against random search on the optimiser's variables and seeds")
    parser.add_argument("--trials", type=int, default=30)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--parallel", type=int, default=2, help="studies at once, each on one core")
    parser.add_argument("--ip3-corners", type=int, default=2)
    parser.add_argument("--design", default=ROOT / "design" / "lna.toml")
    parser.add_argument("--limits", default=ROOT / "signoff" / "lna.limits.toml")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    parser.add_argument("--benches", default=ROOT / "benches")
    parser.add_argument("--out", default=ROOT / "build" / "benchmarks" / "optimiser")
    arguments = parser.parse_args()
    shutil.rmtree(arguments.out, ignore_errors=True)
    options = {key: getattr(arguments, key) for key in ("design", "limits", "tables", "benches", "out", "trials",
                                                        "ip3_corners")}
    jobs = [(sampler, seed, options) for sampler in SAMPLERS for seed in arguments.seeds]
    with ProcessPoolExecutor(arguments.parallel) as pool:
        histories = {(sampler, seed): history for sampler, seed, history in pool.map(study, jobs)}

    # a margin that every study reached, so that both samplers have a count of runs to it
    best = {key: max(value for _, _, value in history if value is not None) for key, history in histories.items()}
    common = min(best.values())
    print(f"| Sampler | Seed | Trials | ngspice runs | Runs to the first feasible point | Runs to a margin of "
          f"{common:.3f} | Best margin |")
    print("|---|---|---|---|---|---|---|")
    counts = {sampler: [] for sampler in SAMPLERS}
    feasible = {sampler: [] for sampler in SAMPLERS}
    for (sampler, seed), history in histories.items():
        first = reach(history, 0.0)
        counts[sampler].append(reach(history, common))
        feasible[sampler].append(first)
        print(f"| {sampler} | {seed} | {len(history)} | {sum(runs for _, runs, _ in history)} "
              f"| {first if first is not None else 'none'} | {counts[sampler][-1]} | {best[(sampler, seed)]:.3f} |")
    print()
    print("| Sampler | Mean runs to the common margin | Mean best margin |")
    print("|---|---|---|")
    for sampler in SAMPLERS:
        margins = [best[(sampler, seed)] for seed in arguments.seeds]
        print(f"| {sampler} | {mean(counts[sampler]):.1f} | {mean(margins):.3f} |")
    print()
    print(f"random over tpe, runs to the common margin = {mean(counts['random']) / mean(counts['tpe']):.3f}")
    if all(value is not None for values in feasible.values() for value in values):
        print(f"random over tpe, runs to the first feasible point = "
              f"{mean(feasible['random']) / mean(feasible['tpe']):.3f}")
    else:
        print("runs to the first feasible point: not every study reached one")


if __name__ == "__main__":
    main()
