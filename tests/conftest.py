import tomllib
from pathlib import Path

import pytest

from doherty import design

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def design_data():
    return tomllib.loads(design.DEFAULT_PATH.read_text())


@pytest.fixture
def variant(design_data):
    def change(entry, value):
        *tables, key = entry.split(".")
        table = design_data
        for name in tables:
            table = table[name]
        table[key] = value
        return design_data
    return change
