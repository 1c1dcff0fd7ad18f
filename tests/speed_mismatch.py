"""Speed of the one-netlist mismatch run against one ngspice run per sample"""

import sys
import time
from pathlib import Path

from guidearray import mismatch, spice


def main(runs=40, folder="build/run/speed"):
    geometries = [(w, l) for w in mismatch.WIDTHS for l in mismatch.LENGTHS]

    # one netlist holding every sample
    start = time.monotonic()
    mismatch.measure("nfet_01v8", runs, 7, run_root=f"{folder}/one", quiet=True)
    one = time.monotonic() - start
    print(f"one ngspice run: {one:.1f} s for {runs} pairs of {len(geometries)} geometries", flush=True)

    # one ngspice run per pair
    start = time.monotonic()
    total = len(geometries) * runs
    done = 0
    for index, geometry in enumerate(geometries):
        for pair in range(runs):
            deck = mismatch.deck("nfet_01v8", [geometry], 1)
            spice.run(Path(folder) / "each" / f"{index}_{pair}", deck, seed=7 + done, quiet=True)
            done += 1
            if done % 40 == 0:
                print(f"  {done} of {total} runs, {time.monotonic() - start:.0f} s", flush=True)
    each = time.monotonic() - start
    print(f"one ngspice run per pair: {each:.1f} s for {total} runs", flush=True)
    print(f"ratio: {each / one:.1f}")


if __name__ == "__main__":
    main(*(int(value) for value in sys.argv[1:2]))
