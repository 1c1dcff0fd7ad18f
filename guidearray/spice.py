"""ngspice jobs of the tool's own studies"""

import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

DONE = "guidearray-job-done"
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


# corners of the specification, then the crossings its ranges allow
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27, "typical"),
    "ss": Corner("ss", "ss", 1.62, 125, "high"),
    "ff": Corner("ff", "ff", 1.98, -40, "low"),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40, "high"),
    "ff_hot_low_vdd": Corner("ff_hot_low_vdd", "ff", 1.62, 125, "low"),
    "ss_low_res": Corner("ss_low_res", "ss", 1.62, 125, "low"),
    "ff_high_res": Corner("ff_high_res", "ff", 1.62, 125, "high"),
}
SPEC_CORNERS = ("tt", "ss", "ff")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_root():
    root = pdk_root() / "sky130A" / "libs.tech" / "ngspice"
    if not (root / "sky130.lib.spice").is_file():
        raise SpiceError(f"no sky130A model library under {root}")
    return root


def device_root():
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"


def model_lines(corner, mismatch=False):
    """Return the include lines of a corner, with or without the mismatch models."""
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise SpiceError(f"unknown corner '{corner}': corners are {', '.join(CORNERS)}")
        corner = CORNERS[corner]
    root = model_root()
    res = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[corner.res]
    files = [
        root / "corners" / f"{corner.process}.spice",
        root / "r+c" / f"{res}.spice",
        root / "r+c" / f"{res}__lin.spice",
        root / "corners" / corner.process / "specialized_cells.spice",
    ]
    for path in files:
        if not path.is_file():
            raise SpiceError(f"missing model file {path}")
    lines = [f".param mc_mm_switch={1 if mismatch else 0}", ".param mc_pr_switch=0"]
    lines += [f'.include "{path}"' for path in files]
    lines.append(f".temp {corner.temp}")
    return lines


def ngspice():
    program = os.environ.get("NGSPICE", "ngspice")
    if shutil.which(program) is None:
        raise SpiceError(f"{program} is not on PATH")
    return program


def run(folder, deck, seed=1, label=None, quiet=False):
    """Run one ngspice job in its own folder and return the vectors it wrote.

    The deck's control section must write its vectors with 'write out.raw'
    and then echo the marker DONE, so that a run that stops early is caught.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # the seed goes in as an option after the title, because rndseed in .spiceinit is not applied
    title, _, body = deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n.option seed={int(seed)}\n{body}")
    label = label or folder.name
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))

    # run, reporting progress while it works
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen([ngspice(), "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
        reported = start
        while process.poll() is None:
            time.sleep(0.2)
            now = time.monotonic()
            if not quiet and now - reported >= 10:
                print(f"  ngspice {label}: running, {now - start:.0f} s", flush=True)
                reported = now
    elapsed = time.monotonic() - start

    # check that it finished
    text = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice {label} exited with {process.returncode}, see {folder / 'ngspice.log'}")
    if DONE not in text:
        raise SpiceError(f"ngspice {label} did not finish, see {folder / 'ngspice.log'}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "could not find a valid modelname" in lowered:
            raise SpiceError(f"ngspice {label}: {line.strip()}")
    vectors = read_raw(folder / "out.raw")
    if not quiet:
        print(f"  ngspice {label}: done in {elapsed:.1f} s", flush=True)
    return vectors


def read_raw(path):
    """Read an ASCII raw file into a dict of vector name to list of floats."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no vectors")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path}: not an ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise SpiceError(f"{path}: holds {len(values)} numbers, expected {points * (count + 1)}")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise SpiceError(f"{path}: garbled value") from None
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = [numbers[point * (count + 1) + 1 + index] for point in range(points)]
    return vectors
