"""Shared test set-up"""

import sys
from pathlib import Path

import math

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def layout():
    result = kdb.Layout()
    result.dbu = 0.001
    return result


@pytest.fixture
def cell(layout):
    return layout.create_cell("test")


def fixture_differences(fixture, result, where="", ignore=()):
    """Return the differences of a result from a committed fixture, numbers within a relative 1e-6."""
    if isinstance(fixture, dict):
        if set(fixture) != set(result):
            return [f"{where}: keys {sorted(set(fixture) ^ set(result))} differ"]
        return [item for key in fixture if key not in ignore
                for item in fixture_differences(fixture[key], result[key], f"{where}/{key}", ignore)]
    if isinstance(fixture, list):
        if len(fixture) != len(result):
            return [f"{where}: {len(result)} values, fixture has {len(fixture)}"]
        return [item for index, (old, new) in enumerate(zip(fixture, result))
                for item in fixture_differences(old, new, f"{where}/{index}", ignore)]
    if isinstance(fixture, float) and isinstance(result, (int, float)):
        same = math.isclose(fixture, result, rel_tol=1e-6, abs_tol=1e-15)
    else:
        same = fixture == result
    return [] if same else [f"{where}: {result!r}, fixture has {fixture!r}"]
