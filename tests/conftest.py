"""Shared fixtures: the tt corner's header and a temporary cache for tests that count runs."""
import pytest

from vewire.kit import liberty, paths

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="session")
def tt_lib():
    return paths.liberty(CORNER)


@pytest.fixture(scope="session")
def tt_header(tt_lib):
    return liberty.read_header(tt_lib)


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch):
    monkeypatch.setenv("VEWIRE_CACHE", str(tmp_path / "cache"))
    return tmp_path / "cache"
