from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES



def edited_copy(source, target, old, new):
    """A copy of a project file with one text replaced; the text must be there."""
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target
