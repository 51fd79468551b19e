import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rowguard import rules as rule_table  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def rules():
    return rule_table.load(ROOT / "rules" / "on12.toml", generator=True)


@pytest.fixture
def table_text():
    return (ROOT / "rules" / "on12.toml").read_text()


def python(root, *arguments, cwd=None):
    """Run one of the project's scripts on this Python, with the project on the path."""
    import os
    import subprocess
    return subprocess.run([sys.executable, *map(str, arguments)], capture_output=True, text=True, cwd=cwd,
                          env={**os.environ, "PYTHONPATH": str(root)})


def make_targets(*targets):
    """make's targets from the project's root, one make at a time across pytest's workers: two makes of a
    target that is out of date would write the same run folders."""
    import fcntl
    import subprocess
    lock = ROOT / "build" / "make.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        return subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def fake_ngspice(tmp_path):
    """A folder to put ahead on PATH, with an ngspice that only prints the lines given."""
    import stat

    def make(*lines):
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return folder
    return make


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """Every on12 cell's GDS and the LEF written from them, built from the sources."""
    folder = tmp_path_factory.mktemp("library")
    names = sorted(path.name for path in (ROOT / "cells").glob("on12_*"))
    for name in names:
        result = python(ROOT, ROOT / "cells" / name / "layout.py", folder / f"{name}.gds")
        assert result.returncode == 0, result.stderr
    gds = [folder / f"{name}.gds" for name in names]
    result = python(ROOT, ROOT / "lef" / "write_lef.py", "--out", folder / "on12.lef", *gds)
    assert result.returncode == 0, result.stderr
    return folder


def pytest_collection_modifyitems(config, items):
    """Listed misses still run; a pass of one fails the run, so the list is kept true."""
    import tomllib
    misses = {entry["test"]: entry["reason"]
              for entry in tomllib.loads((ROOT / "tests" / "misses.toml").read_text()).get("miss", [])}
    collected = {item.nodeid for item in items}
    # a run of single tests leaves the rest of their files out, so only whole files are held to the list
    whole = [(config.invocation_params.dir / arg).resolve() for arg in config.args if "::" not in arg]
    files = set()
    for name in collected:
        file = (ROOT / name.split("::")[0]).resolve()
        if any(path == file or path in file.parents for path in whole):
            files.add(name.split("::")[0])
    stale = [name for name in misses if name.split("::")[0] in files and name not in collected]
    if stale:
        raise pytest.UsageError(f"tests/misses.toml lists tests that do not exist: {', '.join(stale)}")
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))


# rowguard on the library and edited copies of its cells

CELLS = ["on12_fill_1", "on12_fill_2", "on12_inv_1", "on12_tap_1"]
RULES = "rules/on12.toml"


@pytest.fixture
def check(root, capsys, monkeypatch):
    """rowguard check with the on12 rule table, from the project's root: code, stdout and stderr."""
    from rowguard import cli
    monkeypatch.chdir(root)

    def run(*arguments):
        code = cli.main(["check", "--rules", RULES, *map(str, arguments)])
        out, err = capsys.readouterr()
        return code, out, err
    return run


def gds(library, **replaced):
    return [replaced.get(name, library / f"{name}.gds") for name in CELLS]


def edited(library, tmp_path, name, change):
    layout = kdb.Layout()
    layout.read(str(library / f"{name}.gds"))
    change(layout, layout.top_cell())
    out = tmp_path / f"{name}.gds"
    layout.write(str(out))
    return out


def layer(layout, rules, name):
    return layout.layer(*rules.layer(name))


def findings(out):
    return [line for line in out.splitlines() if line.startswith(("on12_", "tap_", "block"))]


def gdi_study():
    """benches/gdi/study.py, loaded under a name of its own because the inverter study is also named study."""
    import importlib.util
    if "gdi_study" not in sys.modules:
        spec = importlib.util.spec_from_file_location("gdi_study", ROOT / "benches" / "gdi" / "study.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules["gdi_study"] = module
        spec.loader.exec_module(module)
    return sys.modules["gdi_study"]


def gdi_cell():
    """benches/gdi/cell.py, whose own 'import study' must find the GDI study and not the inverter study."""
    import importlib.util
    if "gdi_cell" not in sys.modules:
        path, modules = list(sys.path), dict(sys.modules)
        sys.modules["study"] = gdi_study()
        try:
            spec = importlib.util.spec_from_file_location("gdi_cell", ROOT / "benches" / "gdi" / "cell.py")
            module = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(module)
        finally:
            sys.path[:] = path
            if "study" in modules:
                sys.modules["study"] = modules["study"]
            else:
                del sys.modules["study"]
        sys.modules["gdi_cell"] = module
    return sys.modules["gdi_cell"]
