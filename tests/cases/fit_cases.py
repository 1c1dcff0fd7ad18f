"""Broken mismatch fits for the loader tests"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE.parent / "fixtures" / "mismatch_nfet_01v8_runs40_seed7.json"
KEPT = ("device", "runs", "seed", "A_VT_mV_um", "A_beta_pct_um", "correlation_dvt_dbeta", "vt_fit", "beta_fit")
ROW_KEPT = ("w_um", "l_um", "log_sigma_vt", "log_sigma_beta", "correlation_dvt_dbeta")


def whole():
    """The fitted fields of the 40-run fixture, without the samples."""
    source = json.loads(SOURCE.read_text())
    fit = {key: source[key] for key in KEPT}
    fit["vt_fit"] = {key: fit["vt_fit"][key] for key in ("A", "width_exponent", "length_exponent")}
    fit["beta_fit"] = {key: fit["beta_fit"][key] for key in ("A", "width_exponent", "length_exponent")}
    fit["geometries"] = [{key: row[key] for key in ROW_KEPT} for row in source["geometries"]]
    return fit


def changed(path, value):
    """Return the whole fit with the field at a path of keys and indices set to a value."""
    fit = whole()
    parent = fit
    for key in path[:-1]:
        parent = parent[key]
    parent[path[-1]] = value
    return fit


CASES = {
    "fit_whole.json": whole,
    "fit_avt_text.json": lambda: changed(["A_VT_mV_um"], "5.47"),
    "fit_seed_text.json": lambda: changed(["seed"], "seven"),
    "fit_seed_zero.json": lambda: changed(["seed"], 0),
    "fit_runs_bool.json": lambda: changed(["runs"], True),
    "fit_runs_fraction.json": lambda: changed(["runs"], 40.5),
    "fit_geometries_object.json": lambda: changed(["geometries"], {"w_um": 0.42}),
    "fit_width_text.json": lambda: changed(["geometries", 3, "w_um"], "0.42"),
    "fit_beta_fit_list.json": lambda: changed(["beta_fit"], [1.49, 0.14, 0.04]),
}


def main():
    for name, make in CASES.items():
        (HERE / name).write_text(json.dumps(make(), indent=1) + "\n")
        print(f"fit_cases: wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
