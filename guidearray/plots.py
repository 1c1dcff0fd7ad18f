"""Plots of the mismatch fit and the sizing"""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import mismatch  # noqa: E402


def save(figure, path, dpi=110):
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    return Path(path)


def mismatch_plot(result, path):
    """Pair spread of VT against 1/sqrt(WL), one marker per width, with the fitted law."""
    figure, axis = plt.subplots(figsize=(6, 4.2))
    widths = sorted({row["w_um"] for row in result["geometries"]})
    for w in widths:
        rows = [row for row in result["geometries"] if row["w_um"] == w]
        x = [1 / math.sqrt(row["w_um"] * row["l_um"]) for row in rows]
        axis.plot(x, [row["sigma_dvt_mV"] for row in rows], "o", label=f"W = {w:g} um, measured")
        axis.plot(x, [mismatch.law(result["vt_fit"], row["w_um"], row["l_um"]) * math.sqrt(2) for row in rows],
                  "x", color=axis.lines[-1].get_color())
    axis.set_xlabel("1 / sqrt(W L) (1/um)")
    axis.set_ylabel("sigma of dVT of a pair (mV)")
    axis.set_title(f"{result['device']}, {result['runs']} pairs per geometry (x: power-law fit)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, path)


def sizing_plot(result, path):
    """Worst predicted unit spread of every candidate against its gate area."""
    figure, axis = plt.subplots(figsize=(6, 4.2))
    rows = result["candidates"]
    for fits, style, label in ((True, "o", "meets every limit"), (False, "x", "misses a limit")):
        chosen = [row for row in rows if row["fits"] == fits]
        axis.plot([row["w_um"] * row["l_um"] for row in chosen], [row["worst_sigma_u_pct"] for row in chosen],
                  style, label=label, alpha=0.7)
    segment = result["segment"]
    axis.plot([segment["w_um"] * segment["l_um"]], [result["chosen"]["worst_sigma_u_pct"]], "*", markersize=14,
              label=f"chosen, W = {segment['w_um']:g} um, L = {segment['l_um']:g} um")
    axis.axhline(result["sigma_u_target_pct"], linestyle="--", color="grey", label="unit spread for the yield")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("gate area of a segment (um2)")
    axis.set_ylabel("worst predicted unit spread (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return save(figure, path)


def placement_map(placement, path):
    """Slots of a placement, units coloured by their place in the switching sequence."""
    rank = {unit: index for index, unit in enumerate(placement["sequence"])}
    slots = placement["slots"]
    figure, axis = plt.subplots(figsize=(7, 7))
    size = 4000 / max(len(slots), 1) ** 0.5
    dummies = [slot for slot in slots if slot["role"] == "dummy"]
    axis.scatter([slot["x_nm"] / 1000 for slot in dummies], [slot["y_nm"] / 1000 for slot in dummies],
                 s=size, marker="s", color="lightgrey", label="dummy")
    active = [slot for slot in slots if slot["role"] == "active"]
    points = axis.scatter([slot["x_nm"] / 1000 for slot in active], [slot["y_nm"] / 1000 for slot in active],
                          s=size, marker="s", c=[rank[slot["unit"]] for slot in active], cmap="viridis")
    for slot in active:
        axis.annotate(str(rank[slot["unit"]]), (slot["x_nm"] / 1000, slot["y_nm"] / 1000), ha="center", va="center",
                      fontsize=5, color="white")
    reference = [slot for slot in slots if slot["role"] == "reference"]
    axis.scatter([slot["x_nm"] / 1000 for slot in reference], [slot["y_nm"] / 1000 for slot in reference],
                 s=size, marker="s", color="crimson", label="reference")
    cx, cy = placement["centroid_nm"]
    axis.plot([cx / 1000], [cy / 1000], "k+", markersize=12, label="centroid")
    figure.colorbar(points, ax=axis, shrink=0.7, label="place in the switching sequence")
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    pitch_x, pitch_y = placement["pitch_nm"]
    axis.set_title(f"{placement['pattern']}: {placement['units']} units of {placement['segments_per_unit']} segments, "
                   f"pitch {pitch_x / 1000:g} by {pitch_y / 1000:g} um")
    axis.legend(loc="upper right", fontsize=7)
    return save(figure, path, dpi=120)


def array_plot(array, path):
    """Map of a drawn unit array: slots by role, drain tracks by layer, channel trunks and unit pins."""
    figure, axis = plt.subplots(figsize=(8, 11))
    colours = {"active": "#9ecae1", "reference": "#fdae6b", "dummy": "#d9d9d9"}
    width, height = array.placement["pitch_source"]["cell_nm"]

    # draw the slots, each centred on its coordinates
    for slot in array.slots:
        axis.add_patch(plt.Rectangle(((slot["x_nm"] - width / 2) / 1000, (slot["y_nm"] - height / 2) / 1000),
                                     width / 1000, height / 1000, color=colours[slot["role"]], linewidth=0))

    # draw the tracks, the trunks and the pins
    layers = {"met2": ("#3182bd", 0.6), "met4": ("#de2d26", 1.0)}
    for track in array.tracks:
        colour, line = layers[track.layer]
        low = array.bottom if track.exit else array.trunks[track.unit].center().y
        axis.plot([track.x / 1000] * 2, [low / 1000, track.drain_y / 1000], color=colour, linewidth=line)
    for box in array.trunks.values():
        axis.plot([box.left / 1000, box.right / 1000], [box.center().y / 1000] * 2, color="#31a354", linewidth=0.6)
    for x, name, _ in array.figures["pins"]:
        axis.text(x / 1000, array.bottom / 1000 - 0.8, name[1:], rotation=90, fontsize=5, ha="center", va="top")
    for label, colour in (("met2 track", "#3182bd"), ("met4 track", "#de2d26"), ("met3 trunk", "#31a354")):
        axis.plot([], [], color=colour, label=label)
    axis.set_aspect("equal")
    axis.autoscale_view()
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{array.name}: {len(array.tracks)} drain tracks, {len(array.trunks)} trunks, "
                   f"unit numbers at the pins")
    axis.legend(fontsize=7, loc="upper right")
    return save(figure, path, dpi=150)
