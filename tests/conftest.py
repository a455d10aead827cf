import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


@pytest.fixture(autouse=True)
def own_deck_cache(tmp_path, monkeypatch):
    """Each test runs its decks afresh, never from the project's deck cache."""
    monkeypatch.setattr(measure, "DECK_CACHE", tmp_path / "deck_cache")
