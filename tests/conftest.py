# ------------------------------------------------------------------------------
# conftest.py       Shared pytest set-up
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def no_magic(monkeypatch):
    """Fail a test whose bad input reaches Magic."""
    from weybridge_cells import magic

    def refuse(*args, **kwargs):
        raise AssertionError("Magic ran on bad input")
    monkeypatch.setattr(magic, "run_text", refuse)
    monkeypatch.setattr(magic, "run_script", refuse)
