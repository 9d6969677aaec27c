import tomllib
from pathlib import Path

import pytest
from hypothesis import settings

from doherty import design

CASES = Path(__file__).resolve().parent / "cases"

# The same examples on every run, and a count rather than a clock bounds each property.
settings.register_profile("fixed", derandomize=True, database=None, deadline=None, max_examples=200)
settings.load_profile("fixed")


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
