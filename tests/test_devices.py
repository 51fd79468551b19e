import csv
import os
import re
import stat
import subprocess
import sys

import pytest

from benches.devices import table

CASES = "tests/cases/devices"
TYPICAL = "tt_025C_0v50"


def bench_table(root, out, *arguments):
    return subprocess.run([sys.executable, "benches/devices/table.py", "--out", str(out), *map(str, arguments)],
                          cwd=root, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(root)})


def fake_ngspice(tmp_path, monkeypatch, log):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\ncat "{log}"\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def rows(path):
    with open(path, newline="") as handle:
        return {(row["device"], float(row["length_um"])): row for row in csv.DictReader(handle)}


# lengths the models do not cover

@pytest.mark.parametrize("length", [0.14, 21])
def test_length_outside_the_rule_table(root, tmp_path, length):
    result = bench_table(root, tmp_path / "devices", "--devices", "pfet_01v8", "--lengths", length,
                         "--corners", TYPICAL)
    assert result.returncode == 1
    assert f"pfet_01v8 L = {length:g} um is outside the model range 0.15 to 20 um" in result.stderr
    assert not (tmp_path / "devices").exists()


def test_length_outside_the_models(root, tmp_path, table_text):
    start = table_text.index("[devices.nfet_01v8_lvt]")
    rules = tmp_path / "rules.toml"
    rules.write_text(table_text[:start] + table_text[start:].replace("l_min = 0.15", "l_min = 0.1", 1))
    result = bench_table(root, tmp_path / "devices", "--rules", rules, "--devices", "nfet_01v8_lvt",
                         "--lengths", 0.14, "--corners", TYPICAL)
    assert result.returncode == 1
    assert "nfet_01v8_lvt L = 0.14 um at tt_025C_0v50: ngspice could not find a valid modelname" in result.stderr
    assert not (tmp_path / "devices" / "table.csv").exists()


# logs that are refused

@pytest.mark.parametrize("log, message", [
    ("gmin_stepping.txt",
     "gmin stepping failed at the operating point of nfet_01v8_lvt L = 0.15 um on at tt_025C_0v50"),
    ("source_stepping.txt", "source stepping failed at the operating point of nfet_01v8_lvt L = 0.15 um off"),
    ("transient_op.txt", "Transient op started at the operating point of nfet_01v8_lvt L = 0.15 um off"),
    ("garbled.txt", "cannot read the figure in 'p1_id = -5.263520e-13garbled'"),
    ("wrong_sense.txt", "nfet_01v8_lvt L = 0.15 um on at tt_025C_0v50: drain current -1.39e-07 A/um flows against"),
])
def test_refused_log(root, tmp_path, monkeypatch, log, message):
    bench = table.load(devices=["nfet_01v8_lvt"], lengths=[0.15], corners=[TYPICAL])
    fake_ngspice(tmp_path, monkeypatch, root / CASES / log)
    with pytest.raises(table.BenchError, match=re.escape(message)):
        table.measure(bench, bench.corners[0], tmp_path / "run")


# one corner measured, with the resolved limit raised to 1e-13 A so that the pfet_01v8 off currents
# at 0.2 and 0.35 um are measured again in parallel

@pytest.fixture(scope="module")
def typical(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    text = (root / "characterize" / "settings.toml").read_text()
    assert "resolved_a = 3e-18" in text
    settings = folder / "settings.toml"
    settings.write_text(text.replace("resolved_a = 3e-18", "resolved_a = 1e-13"))
    result = bench_table(root, folder / "out", "--settings", settings, "--devices", "nfet_01v8_lvt", "pfet_01v8",
                         "--lengths", 0.15, 0.2, 0.35, "--corners", TYPICAL)
    assert result.returncode == 0, result.stderr
    return rows(folder / "out" / "table.csv"), rows(folder / "out" / "gate_capacitance.csv")


def test_parallel_measure_agrees_with_the_single_reading(typical):
    currents, _ = typical
    again = {key: row for key, row in currents.items() if int(row["off_instances"]) > 1}
    assert sorted(again) == [("pfet_01v8", 0.2), ("pfet_01v8", 0.35)]
    for row in again.values():
        off, single = float(row["off_a_per_um"]), float(row["off_single_a_per_um"])
        assert off * int(row["off_instances"]) >= 1e-13
        assert off == pytest.approx(single, rel=0.01, abs=0)
    assert int(currents[("pfet_01v8", 0.2)]["off_instances"]) == 5


def test_reference_figures(typical):
    currents, _ = typical
    assert float(currents[("pfet_01v8", 0.15)]["off_a_per_um"]) == pytest.approx(8.42e-12, rel=0.02, abs=0)
    assert float(currents[("nfet_01v8_lvt", 0.35)]["on_a_per_um"]) == pytest.approx(282e-9, rel=0.02, abs=0)


def test_sense(typical):
    currents, _ = typical
    nfet, pfet = currents[("nfet_01v8_lvt", 0.15)], currents[("pfet_01v8", 0.15)]
    assert float(nfet["on_a_per_um"]) > 2 * float(pfet["on_a_per_um"])
    assert float(pfet["off_a_per_um"]) > 10 * float(nfet["off_a_per_um"])
    for row in currents.values():
        assert float(row["on_a_per_um"]) > 1000 * float(row["off_a_per_um"]) > 0


def test_gate_capacitance_grows_with_length(typical):
    _, gates = typical
    for device in ("nfet_01v8_lvt", "pfet_01v8"):
        farads = [float(gates[(device, length)]["gate_f_per_um"]) for length in (0.15, 0.2, 0.35)]
        assert 0 < farads[0] < farads[1] < farads[2]


# gate capacitance by a second method

AC_STEPS = 10


def small_signal_capacitance(root, folder, model, rail, length, vdd=0.5):
    """The model's own small-signal gate capacitance at 1 MHz, averaged over gate biases from 0 to VDD
    with the drain, source and body on the rail, in F per um of a 1 um finger."""
    corner = next(item for item in table.library.corners(root / "signoff" / "on12.toml", root) if item.name == TYPICAL)
    lines = [f"* {model} L = {length:g} um gate capacitance by AC at {TYPICAL}",
             f'.lib "{corner.models}" {corner.process}', f".temp {corner.temp:g}",
             ".option gmin=1e-18 abstol=1e-18 reltol=1e-4",
             "vg g 0 dc 0 ac 1", f"vr r 0 {rail:g}",
             f"x1 r g r r sky130_fd_pr__{model} w=1 l={length:g} ad=0.28 as=0.28 pd=2.56 ps=2.56",
             ".control", "set noaskquit"]
    for step in range(AC_STEPS + 1):
        lines += [f"alter vg dc = {vdd * step / AC_STEPS:g}", "ac lin 1 1meg 1meg",
                  f"let g{step}_c = -imag(i(vg)) / (2 * pi * 1e6)", f"print g{step}_c"]
    (folder / ".spiceinit").write_text(table.ngspice.spiceinit(corner.models))
    figures = table.ngspice.run("\n".join(lines + [".endc", ".end"]) + "\n", folder, corner.models)
    values = [figures[f"g{step}_c"] for step in range(AC_STEPS + 1)]
    return (sum(values) - (values[0] + values[-1]) / 2) / AC_STEPS


@pytest.mark.parametrize("device, model, rail, length", [
    ("nfet_01v8_lvt", "nfet_01v8_lvt", 0.0, 0.35), ("pfet_01v8", "pfet_01v8", 0.5, 0.2)])
def test_gate_capacitance_against_small_signal(root, tmp_path, typical, device, model, rail, length):
    """The ramp's charge over VDD against the mean of the small-signal capacitance over the same swing.
    A factor of 2, or the other device's figure, lies outside the tolerance."""
    _, gates = typical
    ramp = float(gates[(device, length)]["gate_f_per_um"])
    second = small_signal_capacitance(root, tmp_path, model, rail, length)
    assert ramp == pytest.approx(second, rel=0.05, abs=0), (ramp, second)
    assert not 2 * ramp == pytest.approx(second, rel=0.05, abs=0)
