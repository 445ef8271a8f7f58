"""Decks on a Dask `distributed` cluster (issue 19): a LocalCluster on loopback with 2 worker processes
runs a small `vewire char` through `--scheduler`; the Liberty is byte-identical to the local pool's, no
ngspice starts in this process, and the cache entries land on the caller's side (a rerun is all hits)."""
import pytest
from distributed import LocalCluster

from vewire import cache, external
from vewire.cli import main
from vewire.spice import runner

CELLS = "clkbufkapwr_1"


@pytest.fixture(scope="module")
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as c:
        yield c


def _char(tmp_path, monkeypatch, where, *extra):
    monkeypatch.setenv("VEWIRE_CACHE", str(tmp_path / f"cache_{where}"))
    out = tmp_path / f"{where}.lib"
    assert main(["char", "--cells", CELLS, "--netlist", "plain", "--pincap-netlist", "plain", "-j", "2",
                 "-o", str(out), *extra]) == 0
    return out


def test_cluster_liberty_identical_to_local(cluster, tmp_path, monkeypatch):
    n_local0 = external.STARTED["ngspice"]
    local = _char(tmp_path, monkeypatch, "local")
    n_local, n_submitted = external.STARTED["ngspice"], runner.STARTED
    remote = _char(tmp_path, monkeypatch, "cluster", "--scheduler", cluster.scheduler_address)
    assert n_local == n_local0 + 3 and runner.EXECUTOR is None          # back to the local pool
    assert external.STARTED["ngspice"] == n_local            # every deck ran on the workers
    assert runner.STARTED == n_submitted + 3                 # A→X rise, fall, leakage
    assert remote.read_bytes() == local.read_bytes()
    entries = list((tmp_path / "cache_cluster" / "decks").glob("*/*"))
    assert len(entries) == 3 and all(cache.valid(e, runner.FILES + (next(e.glob("*.sp")).name,)) for e in entries)
    again = _char(tmp_path, monkeypatch, "cluster", "--scheduler", cluster.scheduler_address)
    assert runner.STARTED == n_submitted + 3 and again.read_bytes() == local.read_bytes()


def test_unreachable_scheduler_is_one_line_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("VEWIRE_CACHE", str(tmp_path))
    assert main(["char", "--cells", CELLS, "-o", str(tmp_path / "x.lib"),
                 "--scheduler-file", str(tmp_path / "missing.json")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("vewire: error: ") and not (tmp_path / "x.lib").exists()
