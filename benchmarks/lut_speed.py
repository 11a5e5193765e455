"""Speed of icecap lut against one ngspice start per device and length"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from icecap import lut, lut_build, pdk, spice
from sections import SectionError, inserted

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "benchmark"


def timed(command, **options):
    print(f"benchmark: {' '.join(command)}", flush=True)
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        sys.exit(f"benchmark: {' '.join(command)} failed: {(result.stderr.strip().splitlines() or ['no message'])[-1]}")
    return elapsed


def ngspice(folder):
    """Run the deck of a folder; returns the peak resident memory of ngspice in MB."""
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        sys.exit(f"benchmark: ngspice failed in {folder}")
    return usage.ru_maxrss / 1024


def baseline_folders(temps):
    """One deck a corner, device and length, each loading its corner through .lib of the combined library."""
    library = pdk.tech("combined", "sky130.lib.spice")
    folders = []
    for corner in lut.CORNERS:
        for device in lut.DEVICES:
            for length in lut.LENGTHS:
                grid = lut.Grid(corner, (device,), (length,), lut.WIDTHS, temps)
                folder = OUT / "baseline" / f"{corner}_{device}_{length:g}"
                folder.mkdir(parents=True)
                (folder / ".spiceinit").write_text(spice.SPICEINIT)
                (folder / "run.sp").write_text(lut_build.deck(grid, f".lib {library} {corner}\n"))
                folders.append((grid, folder))
    return folders


def sweep_all(folders, jobs):
    print(f"benchmark: {len(folders)} baseline runs, {jobs} at once", flush=True)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(ngspice, [folder for _, folder in folders]))
    return time.monotonic() - started


def agreement(temps, folders):
    """Largest relative difference of the drain current between the baseline and the tables, where it is above 1 nA/um."""
    largest = 0.0
    for grid, folder in folders:
        arrays, _ = lut_build.assemble(grid, folder)
        table = lut.read(lut.table_path(OUT / "lut", grid.corner))
        device = grid.devices[0]
        ours = table.arrays[f"{device}.id"][table.grid.lengths.index(grid.lengths[0])]
        theirs = arrays[f"{device}.id"][0]
        mask = theirs > 1e-9
        largest = max(largest, float(np.max(np.abs(ours[mask] / theirs[mask] - 1))))
    return largest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=lut_build.default_jobs())
    parser.add_argument("--report", default=str(ROOT / "doc" / "performance.md"))
    args = parser.parse_args()
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    icecap = [sys.executable, "-m", "icecap.cli", "lut", "--force"]
    temps = lut_build.default_temps()

    # the default command at -j, and pinned to two cores
    ours = timed(icecap + ["-j", str(args.jobs), "--out", str(OUT / "lut")])
    pinned = timed(["taskset", "-c", "0,1"] + icecap + ["-j", "2", "--out", str(OUT / "lut-pinned")])

    # one ngspice start a device and length, the same number at once, then pinned like the default command
    folders = baseline_folders(temps)
    baseline = sweep_all(folders, args.jobs)
    os.sched_setaffinity(0, {0, 1})
    baseline_pinned = sweep_all(folders, 2)
    os.sched_setaffinity(0, range(os.cpu_count()))
    difference = agreement(temps, folders)

    # one corner's sweep deck alone, for its memory
    grid = lut.Grid("tt", lut.DEVICES, lut.LENGTHS, lut.WIDTHS, temps)
    single = OUT / "single"
    single.mkdir()
    (single / ".spiceinit").write_text(spice.SPICEINIT)
    (single / "run.sp").write_text(lut_build.deck(grid, spice.header(spice.Corner("tt", "tt", 1.8, 27.0))))
    memory = ngspice(single)

    size = sum(path.stat().st_size for path in (OUT / "lut").glob("*.npz")) / 1e6
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "benchmarks"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    ratio = baseline / ours
    figures = {
        "default command, five corners": f"{ours:.1f} s at -j {args.jobs}",
        "one ngspice start a device and length": f"{baseline:.1f} s at {args.jobs} at once",
        "ratio": f"{ratio:.2f}",
        "default command pinned to two cores": f"{pinned:.1f} s at -j 2",
        "one start a device and length pinned to two cores": f"{baseline_pinned:.1f} s at 2 at once",
        "ratio pinned to two cores": f"{baseline_pinned / pinned:.2f}",
        "peak memory of one corner's ngspice": f"{memory:.0f} MB",
        "tables on disk, five corners": f"{size:.1f} MB",
        "largest drain-current difference, baseline against tables": f"{difference:.2e}",
    }
    for name, value in figures.items():
        print(f"benchmark: {name}: {value}")
    write_report(Path(args.report), figures, commit + (" with uncommitted changes to the code" if dirty else ""), args.jobs)


def write_report(path, figures, commit, jobs):
    machine = f"{os.cpu_count()} cores"
    rows = "\n".join(f"| {name} | {value} |" for name, value in figures.items())
    text = f"""`icecap lut` starts one ngspice a corner, which includes the files of the corner's section of the combined
library once and sweeps every device, length and width in that process. The benchmark below builds the default
tables at the five corners (`icecap lut --force -j {jobs}`) and, in the same run, the same grid the way mosplot
and the gm/ID starter kit sweep, with one ngspice start a device and length that reads the corner through
`.lib` of the combined library. The baseline runs only ngspice, so its time holds no reading of the results, no
checks and no table writing, which the default command's time holds.

| figure | value |
|---|---|
{rows}

The targets are a ratio of at least 5 and under 2 minutes for the five corners on two cores. Made by
`make lut-benchmark` at commit {commit}, on this machine ({machine}), on
{datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}. Wall times on this shared virtual machine vary
from run to run, so compare the ratios rather than single times.
"""
    try:
        path.write_text(inserted(path.read_text(), "benchmarks/lut_speed.py", text))
    except (SectionError, OSError) as error:
        sys.exit(f"benchmark: {path}: {error}")
    print(f"benchmark: wrote {path}")


if __name__ == "__main__":
    main()
