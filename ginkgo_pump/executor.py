"""Local or Dask pool for ngspice jobs"""

import concurrent.futures
import gc
import weakref

CONNECT_TIMEOUT = 30

# With a remote cluster the run folders must lie on storage that the workers and the caller
# share, because each job writes its deck and log in its own run folder. Every worker also needs
# this package installed, ngspice on its PATH and PDK_ROOT set, as the caller has them.


class ExecutorError(RuntimeError):
    """A Dask scheduler that was asked for and cannot be used: dask missing, a bad address or no answer."""


class Pool:
    """Jobs on a local pool of jobs processes, or on the Dask cluster of the scheduler address.

    A job's own exception reaches the caller as the same type from either. With a scheduler the
    cluster's worker threads set how many jobs run at once, and jobs is not used. connect_timeout
    is in seconds, CONNECT_TIMEOUT when not given."""

    def __init__(self, jobs, scheduler=None, connect_timeout=None):
        self.scheduler = scheduler
        self._futures = weakref.WeakSet()
        self._executor = self._client = self._distributed = None
        if scheduler is None:
            self._executor = concurrent.futures.ProcessPoolExecutor(jobs)
        else:
            self._distributed = _import_distributed(scheduler)
            self._client = _connect(self._distributed, scheduler, connect_timeout or CONNECT_TIMEOUT)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, traceback):
        self.close(cancel=kind is not None)

    def submit(self, function, *args):
        """Run function(*args) as one job and return its future."""
        if self._client is None:
            return self._executor.submit(function, *args)

        # Ask for a fresh key, so that two equal jobs both run
        future = self._client.submit(function, *args, pure=False)
        self._futures.add(future)
        return future

    def completed(self, futures):
        """Iterate over futures in the order they finish."""
        if self._client is None:
            return concurrent.futures.as_completed(futures)
        # Name the client's loop, because this client is not the process's default one
        return self._distributed.as_completed(list(futures), loop=self._client.loop)

    def close(self, cancel=False):
        """Wait for every job, or cancel those not started, then release the workers.

        A job that is already running on a cluster worker runs to its end after a cancel."""
        if self._client is None:
            self._executor.shutdown(wait=True, cancel_futures=cancel)
            return
        outstanding = list(self._futures)
        try:
            if cancel:
                self._client.cancel(outstanding)
            else:
                for _ in self.completed(outstanding):
                    pass
        finally:
            self._client.close()


def _import_distributed(address):
    try:
        import distributed
    except ImportError as error:
        problem = (f"a Dask scheduler ({address}) was asked for, but dask.distributed cannot be imported "
                   f"({_first_line(error)}); install dask and distributed")
    else:
        return distributed
    raise ExecutorError(problem)


def _connect(distributed, address, timeout):
    try:
        return distributed.Client(address, timeout=timeout, set_as_default=False)
    except OSError as error:
        problem = f"cannot connect to the Dask scheduler at {address}: {_first_line(error)}"
    except (ValueError, TypeError) as error:
        problem = f"{address!r} is not a Dask scheduler address: {_first_line(error)}"

    # Collect the half-made client while its event loop still runs, outside the handler that
    # refers to it. Left to the exit of Python, its close waits 4 s and prints a TimeoutError.
    gc.collect()
    raise ExecutorError(problem)


def _first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__
