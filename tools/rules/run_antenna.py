#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time

try:
    import klayout.rdb as rdb
except ImportError as error:
    print(f"antenna: error: the klayout module is missing ({error}), run this with $PYTHON_EXE")
    sys.exit(2)

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class CannotRun(Exception):
    pass


def run_deck(gds, top, folder):
    if not os.path.isfile(gds):
        raise CannotRun(f"{gds}: no such file")
    if not os.environ.get("PDK_ROOT"):
        raise CannotRun("PDK_ROOT is not set, so the kit's antenna deck cannot be found")
    deck = os.path.join(os.environ["PDK_ROOT"], DECK)
    if not os.path.isfile(deck):
        raise CannotRun(f"{deck}: no such file")

    # results of an earlier run must not be read as this run's
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith((".lyrdb", ".log")):
            os.remove(os.path.join(folder, name))

    # one thread: --mp sets the deck's processes and --density_thr its tiling threads,
    # which the antenna deck takes from the density option
    command = [sys.executable, deck, f"--path={gds}", f"--topcell={top}", "--antenna_only",
               "--mp=1", "--density_thr=1", f"--run_dir={folder}"]
    log = os.path.join(folder, "run_drc.log")
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    return status, result_in(folder, f"the deck exited with status {status} and left"), seconds


def result_in(folder, what):
    results = sorted(name for name in os.listdir(folder) if name.endswith(".lyrdb")) if os.path.isdir(folder) else []
    if len(results) != 1:
        raise CannotRun(f"{what} {len(results)} result databases in {folder}")
    return os.path.join(folder, results[0])


def read_results(path, top):
    database = rdb.ReportDatabase("antenna")
    try:
        database.load(path)
    except RuntimeError as error:
        raise CannotRun(f"{path}: not a readable result database ({str(error).strip()})")
    if "antenna.drc" not in (database.generator or ""):
        raise CannotRun(f"{path}: written by {database.generator or 'an unknown generator'}, not the antenna deck")
    if database.top_cell_name != top:
        raise CannotRun(f"{path}: holds cell {database.top_cell_name}, not {top}")
    rules = [(category.name(), category.num_items()) for category in database.each_category()]
    if not rules:
        raise CannotRun(f"{path}: holds no rule")
    return rules


def violations_of(count):
    return "no violation" if count == 0 else f"{count} violation" + ("s" if count > 1 else "")


def main():
    parser = argparse.ArgumentParser(description="Run the kit's antenna deck on a GDS file and judge its results.")
    parser.add_argument("gds")
    parser.add_argument("folder", help="run folder for the deck's results and log")
    parser.add_argument("--top", help="top cell, by default the one named after the file")
    parser.add_argument("--reread", action="store_true",
                        help="judge the result database already in the run folder instead of running the deck")
    options = parser.parse_args()
    top = options.top or os.path.splitext(os.path.basename(options.gds))[0]

    try:
        if options.reread:
            status, path, seconds = 0, result_in(options.folder, "the run folder holds"), None
        else:
            status, path, seconds = run_deck(options.gds, top, options.folder)
        rules = read_results(path, top)
    except CannotRun as error:
        print(f"antenna: error: {error}")
        return 2

    violations = [(name, count) for name, count in rules if count]
    for name, count in violations:
        print(f"antenna FAIL: {name}, {violations_of(count)}")
    if not violations and status != 0:
        print(f"antenna: error: the deck exited with status {status} without a violation in {path}")
        return 2
    verdict = "FAIL" if violations else "PASS"
    total = sum(count for _, count in violations)
    timing = f"in {seconds:.1f} s" if seconds is not None else "from an earlier run"
    print(f"antenna {verdict}: {violations_of(total)} of the {len(rules)} rules of the kit's antenna deck "
          f"{timing} ({path})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
