"""Shared test set-up"""

import sys
from pathlib import Path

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
