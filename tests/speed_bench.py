"""Time of bench runs on one core"""

import argparse
import os
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "speed"


def main():
    parser = argparse.ArgumentParser(description="Time a stated number of runs of a deck bench, one after another.")
    parser.add_argument("--bench", default="static", help="bench of signoff/dac6.toml (default: %(default)s)")
    parser.add_argument("--runs", type=int, default=3, help="runs to time, at least 1 (default: %(default)s)")
    parser.add_argument("--corner", default="tt", help="corner of the specification (default: %(default)s)")
    args = parser.parse_args()
    if args.runs < 1:
        parser.error("--runs must be at least 1")

    # one run prepared by signoff, which the timed runs repeat
    print(f"speed: preparing the {args.bench} deck at {args.corner}", flush=True)
    prepared = OUT / args.bench / args.corner
    subprocess.run(["signoff", "sim", "signoff/dac6.toml", args.bench, "--corner", args.corner, "--samples", "0",
                    "--out", str(prepared)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    template = prepared / "spec" / args.bench / args.corner
    init = (prepared / "spice" / ".spiceinit").read_text()

    # the timed runs, each in its own folder with one thread
    times = []
    for index in range(args.runs):
        folder = OUT / args.bench / f"{args.corner}_run{index}"
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(template, folder)
        (folder / ".spiceinit").write_text(init)
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
        start = time.monotonic()
        with open(folder / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=environment, check=True)
        times.append(time.monotonic() - start)
        print(f"speed: run {index + 1} of {args.runs} took {times[-1]:.1f} s", flush=True)
    print(f"speed: {args.runs} {args.bench} runs at {args.corner} took {sum(times):.1f} s, "
          f"{min(times):.1f} to {max(times):.1f} s a run")


if __name__ == "__main__":
    main()
