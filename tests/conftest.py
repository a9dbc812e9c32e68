# ----------------------------------------------------------------------
# conftest.py    shared paths of the tests
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


def absolute_wiring(text):
    """A design file's text with its wiring summary named from the project
    root, for a copy of the file that lies elsewhere."""
    return re.sub(r'^(wiring\s*=\s*)"([^"/][^"]*)"', lambda match: f'{match[1]}"{ROOT / match[2]}"',
                  text, flags=re.M)
