import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make extract first")
    return path
