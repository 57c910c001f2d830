"""The model's trim code and error spread over many seeds, from block runs alone."""

import argparse
import csv
import json
import multiprocessing
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from peakstep import blockruns, decks, model  # noqa: E402
from peakstep.measure import EXTRACTED, MeasureError, circuit_revision  # noqa: E402

BATCH = 25
BASE_SAMPLES = (1, 2)
COLUMNS = ["corner", "seeds"] + [f"{error}_{statistic}_mv" for error in ("before", "after")
                                 for statistic in ("mean", "sigma", "worst")] + [f"code_{code}" for code in range(32)]


def corner_setup(base, corner):
    """Header, netlist, supply and the trip points of the base run's samples of the model bench at a corner."""
    trips = {}
    for sample in BASE_SAMPLES:
        folder = Path(base, "spec", "model", f"{corner}_sample_{sample}")
        header, netlist, log = (folder / name for name in ("header.spice", "cells.spice", "command.log"))
        for path in (header, netlist, log):
            if not path.is_file():
                raise MeasureError(f"{path} is missing; run the model bench with --samples 2 at {corner} first")
        trips[sample] = decks.printed(log.read_text(), "trip_mv", str(log))
    if EXTRACTED not in netlist.read_text():
        raise MeasureError(f"{netlist} does not hold the extracted core")
    match = re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())
    if not match:
        raise MeasureError(f"{header} sets no vdd")
    return {"header": header.read_text(), "netlist": str(netlist), "vdd": float(match[1]), "trips_mv": trips,
            "probe": blockruns.draw_probe(netlist.read_text())}


def one_seed(task):
    corner, seed, setup, work = task
    folder = Path(work, corner, f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found, _ = blockruns.block_runs(folder, setup["vdd"], setup["probe"], netlist=setup["netlist"],
                                        header=decks.header(seed=seed, text=setup["header"]))
    except MeasureError as error:
        return corner, seed, None, str(error)
    result = model.predict(found) | {"trip_mv": found.trip_mv}
    (folder / "model.json").write_text(json.dumps(result | {"parameters": found.__dict__}, indent=1))
    return corner, seed, result, None


def run(base, corners, seeds, work, jobs):
    setups = {corner: corner_setup(base, corner) for corner in corners}
    os.environ["SPICE_USERINIT_DIR"] = str(Path(base, "spice").resolve())
    tasks = [(corner, seed, setups[corner], work) for corner in corners for seed in range(1, seeds + 1)]
    results = {corner: {} for corner in corners}
    failures = []
    with multiprocessing.Pool(jobs) as pool:
        for done, (corner, seed, result, error) in enumerate(pool.imap_unordered(one_seed, tasks), 1):
            if error:
                failures.append(f"{corner} seed {seed}: {error}")
            else:
                results[corner][seed] = result
            if done % BATCH == 0 or done == len(tasks):
                counts = ", ".join(f"{corner} {len(results[corner])}" for corner in corners)
                print(f"{done}/{len(tasks)} seeds run ({counts}; {len(failures)} failed)", flush=True)
    if failures:
        raise MeasureError("block runs failed:\n" + "\n".join(failures))

    # the base run's seeds, which signoff drew, must come out the same
    for corner in corners:
        for seed, trip in setups[corner]["trips_mv"].items():
            if seed in results[corner] and abs(results[corner][seed]["trip_mv"] - trip) > 1e-3:
                raise MeasureError(f"{corner}: seed {seed} gives a trip point of {results[corner][seed]['trip_mv']:.5g} mV, "
                                   f"the base run {trip:.5g} mV")
    return results


def table(results):
    rows = []
    for corner, found in results.items():
        values = [found[seed] for seed in sorted(found)]
        row = {"corner": corner, "seeds": len(values)}
        for error in ("before", "after"):
            for statistic, value in model.summary(entry[f"{error}_mv"] for entry in values).items():
                row[f"{error}_{statistic}_mv"] = f"{value:.3f}"
        row |= {f"code_{code}": count for code, count in enumerate(model.histogram(entry["code"] for entry in values))}
        rows.append(row)
    return rows


def write_csv(rows, path, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {source}\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def write_png(results, path, source):
    figure, (codes, errors) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    width = 0.8 / len(results)
    for index, (corner, found) in enumerate(results.items()):
        counts = model.histogram(entry["code"] for entry in found.values())
        codes.bar([code - 0.4 + (index + 0.5) * width for code in range(32)], counts, width, label=corner)
        before = sorted(entry["before_mv"] for entry in found.values())
        after = sorted(entry["after_mv"] for entry in found.values())
        share = [(rank + 1) / len(before) for rank in range(len(before))]
        line, = errors.plot(before, share, linestyle="--", linewidth=1)
        errors.plot(after, share, color=line.get_color(), linewidth=1.5, label=corner)
    codes.set_xlabel("trim code")
    codes.set_ylabel("seeds")
    codes.set_xlim(-0.5, 31.5)
    codes.legend(fontsize=8)
    errors.set_xlabel("|VOUT - 1.200 V| at 1 mA (mV), dashed before trim")
    errors.set_ylabel("share of seeds")
    errors.axvline(10, color="black", linewidth=0.8)
    errors.legend(fontsize=8, loc="lower right")
    for axes in (codes, errors):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(source, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", type=Path, help="signoff sim run of the model bench with --samples 1")
    parser.add_argument("csv", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--corners", required=True, type=lambda text: text.split(","))
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--work", type=Path, default=Path("build/spread"))
    arguments = parser.parse_args()
    try:
        results = run(arguments.base, arguments.corners, arguments.seeds, arguments.work, arguments.jobs)
        source = (f"written by `make spread` (peakstep/spread.py): model on block runs of seeds 1 to {arguments.seeds}, "
                  f"extracted core, circuit at commit {circuit_revision(('cells', 'benches', 'layout', 'peakstep'))}")
        write_csv(table(results), arguments.csv, source)
        write_png(results, arguments.png, source)
    except (MeasureError, OSError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
    print(f"spread: {arguments.csv}, {arguments.png}")


if __name__ == "__main__":
    main()
