"""Local and Dask job pools"""

import concurrent.futures
import math
import shlex
import sys
import time

import distributed
import pytest

from conftest import ROOT
from ginkgo_pump import devices, executor, source, verify

LOGS = ROOT / "tests" / "cases" / "verify"
PUMP2 = verify.CASES / "pump2.toml"
# Nothing listens on the discard port here, so Dask retries the refused connect until its timeout
UNREACHABLE = "tcp://127.0.0.1:9"
CONNECT_SECONDS = 2
ENTRIES = (devices.Entry("nmos", "source", 0.35, "tt", 27.0), devices.Entry("pmos", "source", 0.35, "tt", 27.0))
FIT_FIELDS = ("rms_error", "max_error", "points", "junction_ratio")
LAW_FIELDS = ("mu_cox", "vth", "n", "celsius")


@pytest.fixture(scope="module")
def cluster():
    """Scheduler address of a two-worker Dask cluster on this machine, one thread a worker."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("OMP_NUM_THREADS", "1")
        start = time.perf_counter()
        with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                      dashboard_address=None) as local:
            print(f"\nDask cluster at {local.scheduler_address}, up in {time.perf_counter() - start:.1f} s")
            yield local.scheduler_address
        print("Dask cluster closed")


@pytest.fixture
def scheduler(request):
    """None for the local pool, or the test cluster's address."""
    if request.param == "local":
        return None
    return request.getfixturevalue("cluster")


@pytest.fixture
def no_local_pool(monkeypatch):
    """Fail on any local process pool, so a scheduler run cannot quietly run here."""
    def refuse(*args, **kwargs):
        raise AssertionError("a local process pool was made although a scheduler was asked for")

    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", refuse)


def stand_in(tmp_path, body):
    """A shell script in place of ngspice."""
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def numbers(fits):
    """Every parsed and fitted number of a list of Fit."""
    return [[getattr(fit, name) for name in FIT_FIELDS] + [getattr(fit.law, name) for name in LAW_FIELDS]
            for fit in fits]


# Both pools

@pytest.mark.parametrize("scheduler", ["local", "dask"], indirect=True)
def test_pool_returns_results(scheduler):
    values = [1.0, 4.0, 9.0, 16.0]
    with executor.Pool(2, scheduler) as pool:
        futures = {pool.submit(math.sqrt, value): value for value in values}
        results = {futures[future]: future.result() for future in pool.completed(futures)}
    print(f"{scheduler or 'local pool'}: {results}")
    assert results == {value: math.sqrt(value) for value in values}


@pytest.mark.parametrize("scheduler", ["local", "dask"], indirect=True)
def test_job_errors_keep_their_type(scheduler, tmp_path):
    missing = str(tmp_path / "no-ngspice")
    with executor.Pool(2, scheduler) as pool:
        body = pool.submit(devices.read_body, "nmos", 0.35, "tt", 27.0, tmp_path / "body", missing)
        accuracy = pool.submit(verify.measure, PUMP2, "tt", tmp_path / "accuracy", missing)
        with pytest.raises(devices.FitError) as fit_error:
            body.result()
        with pytest.raises(verify.NotMeasured) as measure_error:
            accuracy.result()
    print(f"{scheduler or 'local pool'}:\n  {fit_error.value!r}\n  {measure_error.value!r}")
    assert type(fit_error.value) is devices.FitError and "not found" in str(fit_error.value)
    assert type(measure_error.value) is verify.NotMeasured and "not found" in str(measure_error.value)


# Schedulers that cannot be used

def test_unreachable_scheduler(no_local_pool):
    start = time.perf_counter()
    with pytest.raises(executor.ExecutorError, match="127.0.0.1:9") as error:
        executor.Pool(2, UNREACHABLE, connect_timeout=CONNECT_SECONDS)
    seconds = time.perf_counter() - start
    print(f"{error.value} after {seconds:.1f} s")
    assert len(str(error.value).splitlines()) == 1
    assert seconds < CONNECT_SECONDS + 10


@pytest.mark.parametrize("address", ["tcp://127.0.0.1:notaport", "bogus://127.0.0.1:8786", "127.0.0.1"])
def test_bad_address(address, no_local_pool):
    with pytest.raises(executor.ExecutorError, match="not a Dask scheduler address") as error:
        executor.Pool(2, address, connect_timeout=CONNECT_SECONDS)
    print(error.value)
    assert address in str(error.value) and len(str(error.value).splitlines()) == 1


def test_dask_not_installed(monkeypatch, no_local_pool):
    # Hide the installed package, so its import fails as on a machine without it
    monkeypatch.setitem(sys.modules, "distributed", None)
    with pytest.raises(executor.ExecutorError, match="cannot be imported") as error:
        executor.Pool(2, UNREACHABLE, connect_timeout=CONNECT_SECONDS)
    print(error.value)
    assert UNREACHABLE in str(error.value)


def test_measure_all_refuses_unreachable_scheduler(tmp_path, monkeypatch, no_local_pool):
    monkeypatch.setattr(executor, "CONNECT_TIMEOUT", CONNECT_SECONDS)
    with pytest.raises(executor.ExecutorError, match="127.0.0.1:9"):
        verify.measure_all([verify.Point("pump2", "tt")], 2, tmp_path / "runs", report=print, scheduler=UNREACHABLE)
    assert not (tmp_path / "runs").exists()


# Project runs on the cluster

def test_measure_all_on_cluster(cluster, tmp_path, no_local_pool):
    ngspice = stand_in(tmp_path, f"cat {shlex.quote(str(LOGS / 'good.txt'))}")
    points = [verify.Point("pump2", "tt"), verify.Point("light_load", "ss")]
    lines = []
    results = verify.measure_all(points, 2, tmp_path / "runs", report=lines.append, ngspice=ngspice,
                                 scheduler=cluster)
    print("\n".join(lines))
    assert list(results) == points
    assert len(lines) == 2
    for point, result in results.items():
        assert isinstance(result, verify.Measurement)
        assert result.folder == tmp_path / "runs" / point.case / point.corner
        assert (result.folder / verify.DECK).is_file() and (result.folder / verify.LOG).is_file()
        assert result.figures["t90_us"] == pytest.approx(17.68324)


def test_fit_error_on_cluster(cluster, tmp_path, no_local_pool):
    folder = tmp_path / "fits"
    with pytest.raises(devices.FitError, match="not found") as error:
        devices.fit(["nmos"], ["source"], [0.35], ["tt"], [27], 2, folder, ngspice=str(tmp_path / "no-ngspice"),
                    scheduler=cluster)
    print(error.value)
    assert str(folder) in str(error.value)


def test_ngspice_jobs_agree(cluster, tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    library = source.default_library()
    assert library.is_file(), f"no kit library at {library}"
    fits = {}
    for name, address in (("local", None), ("dask", cluster)):
        start = time.perf_counter()
        with executor.Pool(2, address) as pool:
            futures = [pool.submit(devices._entry_job, entry, tmp_path / name / entry.folder_name, "ngspice", library)
                       for entry in ENTRIES]
            fits[name] = [future.result() for future in futures]
        print(f"{name}: {len(ENTRIES)} fit entries in {time.perf_counter() - start:.1f} s")
        for entry_fits in fits[name]:
            for one in entry_fits:
                print(f"  {devices._describe(one)}")

    # Compare the sweep data byte for byte, then every fitted number
    for entry, local, remote in zip(ENTRIES, fits["local"], fits["dask"]):
        for file in ("deck.sp", devices.DATA_FILE):
            here = (tmp_path / "local" / entry.folder_name / file).read_text()
            there = (tmp_path / "dask" / entry.folder_name / file).read_text()
            assert here == there, f"{entry.name}: {file} differs between the pools"
        assert [fit.entry for fit in local] == [fit.entry for fit in remote] == [entry, entry]
        assert [fit.regime for fit in local] == [fit.regime for fit in remote] == list(devices.REGIMES)
        for here, there in zip(numbers(local), numbers(remote)):
            assert there == pytest.approx(here, rel=1e-12, abs=0)
