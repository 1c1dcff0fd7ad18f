"""Static sweep of the core on its two extractions

It prints the comparison and writes it to doc/dac6_core_extractions.json, which the core's page shows.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from guidearray import linearity

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "compare"
CONFIG = ROOT / "signoff" / "dac6.toml"
RESULT = ROOT / "doc" / "dac6_core_extractions.json"


def step(text):
    print(f"compare: {text}", flush=True)


def signoff(*arguments):
    subprocess.run(["signoff", *arguments], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)


def resistance_config():
    """A copy of the configuration whose core is extracted with resistance as well."""
    text = CONFIG.read_text()
    start = text.index('name = "dac6_core"')
    found = re.compile(r'parasitics = "c"').search(text, start)
    if not found:
        sys.exit("compare: the core of signoff/dac6.toml is not extracted with capacitance only")
    path = OUT / "dac6.toml"
    path.write_text(text[:found.start()] + 'parasitics = "rc"' + text[found.end():])
    return path


def without_capacitors(source, target):
    """The netlist with every capacitor left out, which is exact at DC."""
    lines = [line for line in source.read_text().splitlines() if not line[:1] in ("C", "c")]
    target.write_text("\n".join(lines) + "\n")
    return len(source.read_text().splitlines()) - len(lines)


def rerun(template, folder, netlist=None, init=None):
    """Run the static deck of a signoff run folder again, with another netlist or .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(template, folder)
    if netlist is not None:
        shutil.copy(netlist, folder / "cells.spice")
    (folder / ".spiceinit").write_text(init)
    start = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=True)
    return time.monotonic() - start


def figures(folder):
    curve = linearity.read_curve(folder / "static.dat")
    inl, _, _ = linearity.endpoint(curve["vdiff"])
    return curve, inl


def commit():
    """The commit the comparison was made on, marked when the tree had changes."""
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, check=True,
                           capture_output=True, text=True)
    return found.stdout.strip()


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # the capacitance-only sweep, as signoff runs it
    step("static sweep at tt on the capacitance-only extraction")
    signoff("sim", str(CONFIG), "static", "--corner", "tt", "--samples", "0", "--out", str(OUT / "c"))
    template = OUT / "c" / "spec" / "static" / "tt"
    init = (OUT / "c" / "spice" / ".spiceinit").read_text()

    # the resistance and capacitance extraction, capacitors left out
    step("extracting the core with resistance")
    signoff("extract", str(resistance_config()), "dac6_core", "--to", str(OUT / "rc"))
    dropped = without_capacitors(OUT / "rc" / "dac6_core.spice", OUT / "rc" / "dac6_core_no_c.spice")
    step(f"left out {dropped} capacitors of the resistance extraction")

    # three sweeps side by side: c, rc without capacitors, and c without the kit's init line
    step("sweeping the c netlist, the rc netlist and the c netlist without set skywaterpdk")
    plain_init = "\n".join(line for line in init.splitlines() if line.strip() != "set skywaterpdk") + "\n"
    with ThreadPoolExecutor(3) as pool:
        jobs = {
            "c": pool.submit(rerun, template, OUT / "c_run", None, init),
            "rc": pool.submit(rerun, template, OUT / "rc_run", OUT / "rc" / "dac6_core_no_c.spice", init),
            "plain": pool.submit(rerun, template, OUT / "plain_run", None, plain_init),
        }
        seconds = {name: job.result() for name, job in jobs.items()}

    c_curve, c_inl = figures(OUT / "c_run")
    rc_curve, rc_inl = figures(OUT / "rc_run")
    plain_curve, _ = figures(OUT / "plain_run")
    lsb = -(c_curve["vdiff"][-1] - c_curve["vdiff"][0]) / 63

    # the table of the core's page
    print("| Netlist | Full scale (uA) | Peak INL (LSB) |")
    print("|---|---|---|")
    result = {"generated_by": "tests/compare_extractions.py, do not edit", "commit": commit()}
    for name, key, curve, inl in (("rc, capacitors left out", "rc", rc_curve, rc_inl), ("c", "c", c_curve, c_inl)):
        result[f"{key}_full_scale_ua"] = round(float(curve["iloadp"][-1] - curve["iloadp"][0]) * 1e6, 3)
        result[f"{key}_peak_inl_lsb"] = round(float(np.max(np.abs(inl))), 6)
        print(f"| {name} | {result[key + '_full_scale_ua']:.1f} | {result[key + '_peak_inl_lsb']:.4f} |")
    result["largest_inl_difference_lsb"] = round(float(np.max(np.abs(rc_inl - c_inl))), 6)
    print(f"largest difference of INL at any code: {result['largest_inl_difference_lsb']:.4f} LSB")
    print(f"largest difference of V(OUTP) - V(OUTN) at any code: "
          f"{np.max(np.abs(rc_curve['vdiff'] - c_curve['vdiff'])) / lsb:.4f} LSB")
    print(f"sweeps took {seconds['c']:.1f} s (c), {seconds['rc']:.1f} s (rc) and {seconds['plain']:.1f} s "
          f"(c without set skywaterpdk), three side by side")
    for name in ("vdiff", "iloadp", "iloadn"):
        difference = np.max(np.abs(plain_curve[name] - c_curve[name]))
        print(f"without set skywaterpdk, largest difference of {name} at any code: {difference:.3g}")
    RESULT.write_text(json.dumps(result, indent=1) + "\n")
    step(f"wrote {RESULT.relative_to(ROOT)}; take it into the core's page with make accept-layout")


if __name__ == "__main__":
    main()
