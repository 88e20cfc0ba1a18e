# Shared fixtures and listed misses

import fcntl
import os
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

import pytest

from khufusesizer import kit
from khufusesizer.errors import InputError

TESTS = Path(__file__).resolve().parent
PENDING = Path("signoff") / "pending"
MARKED = pytest.StashKey[int]()


class KitMissing(pytest.fail.Exception):
    """Raised by the kit fixtures, so that a test without the kit counts as failed."""


def _or_missing(load):
    """Call a kit module function, turning its InputError into a failure with the kit module's message."""
    try:
        return load()
    except InputError as error:
        raise KitMissing(str(error), pytrace=False) from None


@pytest.fixture(scope="session")
def installed_kit():
    """The installed ihp-sg13g2 kit; a test that needs it fails with the kit module's message."""
    return _or_missing(kit.load)


@pytest.fixture(scope="session")
def pdk_root():
    """The folder named by PDK_ROOT, for tests that need no kit files."""
    return _or_missing(kit.root)


@pytest.fixture(scope="session")
def run_folder(tmp_path_factory, request):
    """A folder that every worker of this run shares; a run without workers has it to itself."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if hasattr(request.config, "workerinput") else base


@pytest.fixture(scope="session")
def build_lock(run_folder):
    """A lock to hold while make or signoff works in the project, because the workers share its build folder."""
    @contextmanager
    def held():
        with open(run_folder / "build.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            yield

    return held


@pytest.fixture(scope="session")
def extraction(installed_kit, run_folder, build_lock):
    """A function that gives the Magic netlist of a drawn cell, made once a run by make and signoff extract in the
    project and copied out of its build folder."""
    def extract(cell, target):
        copy = run_folder / "extracted" / f"{cell}.spice"
        with build_lock():
            if copy.exists():
                print(f"extracted {cell}: made earlier in this run")
                return copy
            for command in (["make", "--no-print-directory", target],
                            ["signoff", "extract", "signoff/efuse_otp.toml", cell]):
                print(f"extracted {cell}: {' '.join(command)}")
                result = subprocess.run(command, cwd=TESTS.parent, capture_output=True, text=True)
                assert result.returncode == 0, result.stdout + result.stderr

            # Copy under a temporary name, so that a worker never finds half a netlist
            copy.parent.mkdir(exist_ok=True)
            partial = copy.with_suffix(f".{os.getpid()}")
            shutil.copyfile(TESTS.parent / "build" / "extracted" / f"{cell}.spice", partial)
            partial.rename(copy)
        return copy

    return extract


@pytest.fixture(scope="session")
def extracted_column(extraction):
    """The Magic netlist of the drawn efuse_column_4."""
    return extraction("efuse_column_4", "gds")


# Count a test whose kit is missing as failed, where pytest would count an error at setup
@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    report = yield
    if call.when == "setup" and call.excinfo is not None and call.excinfo.errisinstance(KitMissing):
        report.kit_missing = True
    return report


def pytest_report_teststatus(report, config):
    if getattr(report, "kit_missing", False):
        return "failed", "F", "FAILED"
    return None


def read_misses(text, source=PENDING):
    """{case: reason} of the miss:CASE rows of a pending list; pattern rows such as miss:* mark nothing."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith("miss:"):
            continue
        case = fields[0][len("miss:"):]
        if "*" in case:
            continue
        if not case or len(fields) < 2:
            raise pytest.UsageError(f"{source}: line {number}: a miss row needs a case and a reason "
                                    "('miss:CASE  reason')")
        if case in misses:
            raise pytest.UsageError(f"{source}: line {number}: miss:{case} is listed twice")
        misses[case] = fields[1].strip()
    return misses


def case_id(item):
    """The parametrize id of a test, the part in [...] of its node id, or None."""
    return case_of(item.name)


def case_of(name):
    """The part in [...] of a test's name, or None."""
    if "[" not in name or not name.endswith("]"):
        return None
    return name[name.index("[") + 1:-1]


def mark_misses(items, misses):
    """Mark every listed case as a strict xfail and return the listed cases that matched no test."""
    matched = set()
    for item in items:
        case = case_id(item)
        if case in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=misses[case]))
            matched.add(case)
    return sorted(set(misses) - matched)


def whole_set(config):
    """True when the run collects every test under this folder."""
    if config.getoption("lf", False) or config.getoption("ignore", None) \
            or config.getoption("ignore_glob", None) or config.getoption("deselect", None):
        return False
    start = Path(config.invocation_params.dir)
    for argument in config.args:
        if "::" in argument:
            continue
        path = (start / argument).resolve()
        if path == TESTS or path in TESTS.parents:
            return True
    return False


# Run ahead of -k and -m, so that their deselection does not leave a row unmatched
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    path = config.rootpath / PENDING
    try:
        text = path.read_text()
    except OSError as error:
        raise pytest.UsageError(f"{path}: cannot be read ({error.strerror})") from None
    misses = read_misses(text, path)
    unmatched = mark_misses(items, misses)
    config.stash[MARKED] = len(misses) - len(unmatched)

    # Refuse a row for nothing only when every test was collected
    if unmatched and whole_set(config):
        rows = ", ".join(f"miss:{case}" for case in unmatched)
        verb = "matches" if len(unmatched) == 1 else "match"
        raise pytest.UsageError(f"{path}: {rows} {verb} no collected test; remove the row or correct its case")


def pytest_report_collectionfinish(config, start_path, items):
    return f"pending: {config.stash.get(MARKED, 0)} listed misses marked as strict xfail"


# Count the marked cases from a worker's test ids, because under workers the controller collects nothing. Each worker
# marks its own tests and refuses a bad pending list itself.
@pytest.hookimpl(optionalhook=True)
def pytest_xdist_node_collection_finished(node, ids):
    config = node.config
    if MARKED in config.stash:
        return
    try:
        misses = read_misses((config.rootpath / PENDING).read_text())
    except (OSError, pytest.UsageError):
        return
    cases = {case_of(nodeid.rsplit("::", 1)[-1]) for nodeid in ids}
    config.stash[MARKED] = len(set(misses) & cases)
    config.pluginmanager.get_plugin("terminalreporter").write_line(
        f"pending: {config.stash[MARKED]} listed misses marked as strict xfail")
