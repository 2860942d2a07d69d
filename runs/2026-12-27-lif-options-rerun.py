"""One run folder of a full grid again under other sets of simulator options, as run for runs/2026-12-27-lif-options.

python3 runs/2026-12-27-lif-options-rerun.py RUN_FOLDER OUT_FOLDER "OPTIONS" ["OPTIONS" ...]

RUN_FOLDER is a spike run of `nonfire crossings lif --full` (it holds spike.sp and the files that the deck includes).
Each set of options runs a copy of it in OUT_FOLDER/setN, in place of signoff/lif.toml's, side by side. Each line gives
the options, the first ngspice error, the operating-point notes of the log, where vmem and ng start, and the cycles
or why the run decided nothing.
"""
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import measure, spice

OUTPUTS = ("spike_op.txt", "spike_reset.txt", "ngspice.log")


def rerun(source, folder, options):
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    text = spice.startup_text()
    line = f"option {spice.simulator_options()}\n"
    if text.count(line) != 1:
        raise RuntimeError("the runner's start-up file has no single line of sign-off's options")
    (folder / spice.STARTUP).write_text(text.replace(line, f"option {options}\n"))
    result = subprocess.run(["ngspice", "-b", "spike.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=spice.TIME_LIMIT)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    notes = sorted({line.strip() for line in log.splitlines()
                    if "stepping" in line.lower() or "transient op" in line.lower()})
    errors = spice.reported_errors(log)
    try:
        table = measure.read_table(folder / "spike_op.txt", measure.SPIKE_FILE_COLUMNS)
    except measure.MeasureError as error:
        return options, errors[:1], notes, None, str(error)
    start = (round(float(table["v(vmem)"][0]), 3), round(float(table["v(xdut.ng)"][0]), 3))
    try:
        cycles = measure.spike_report(folder)["cycles"]
    except measure.MeasureError as error:
        cycles = str(error)
    return options, errors[:1], notes, start, cycles


def main(source, out, *option_sets):
    source, out = Path(source), Path(out)
    if not (source / "spike.sp").is_file() or not option_sets:
        sys.exit(__doc__)
    with ThreadPoolExecutor(max_workers=len(option_sets)) as pool:
        jobs = [pool.submit(rerun, source, out / f"set{index}", options) for index, options in enumerate(option_sets)]
        for job in jobs:
            options, errors, notes, start, cycles = job.result()
            print(f"{options} | errors {errors or 'none'} | {'; '.join(notes) or 'Newton'} | "
                  f"start vmem, ng {start} | {cycles}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
