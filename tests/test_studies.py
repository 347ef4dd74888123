import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SIZING = study("switch_sizing")
TAU = 0.4e-9
VDD = 1.8


def write_wave(folder, p_edge, n_edge, columns=6):
    time = np.arange(0, 12e-9, 5e-12)
    start = SIZING.START_NS * 1e-9
    node_a = np.where(time < start, 0.9, 0.9 - 0.45 * (1 - np.exp(-(time - start) / TAU)))
    gate_p = np.where(time < p_edge, 0.0, VDD)
    gate_n = np.where(time < n_edge, 0.0, VDD)
    data = np.column_stack([time, node_a, time, gate_p, time, gate_n])[:, :columns]
    np.savetxt(Path(folder) / "wave.txt", data)


def test_settling_matches_the_time_constant(tmp_path):
    write_wave(tmp_path, 1.2e-9, 1.5e-9)

    settle, gap, step = SIZING.settling(tmp_path, VDD)

    # the exponential stays within 1/128 of its step after ln 128 time constants
    assert settle == pytest.approx(TAU * math.log(128) * 1e9, abs=0.01)
    assert step == pytest.approx(0.45, rel=1e-3)
    assert gap == pytest.approx(300, abs=6)


def test_an_overlap_reads_negative(tmp_path):
    write_wave(tmp_path, 1.5e-9, 1.2e-9)

    assert SIZING.settling(tmp_path, VDD)[1] == pytest.approx(-300, abs=6)


def test_a_gate_that_never_switches_fails(tmp_path):
    write_wave(tmp_path, 1.2e-9, 20e-9)

    with pytest.raises(ValueError, match="never turns it on"):
        SIZING.settling(tmp_path, VDD)


def test_a_wave_without_the_gates_fails(tmp_path):
    write_wave(tmp_path, 1.2e-9, 1.5e-9, columns=4)

    with pytest.raises(ValueError, match="4 columns"):
        SIZING.settling(tmp_path, VDD)


def test_array_wiring_adds_capacitors_of_one_pair_of_nets():
    pairs = study("array_wiring").wiring("C1 topp msb4a_p 1e-15\nC2 msb4a_p topp 2e-15\nX1 topp msb4a_p cap\n")

    assert pairs[frozenset(("topp", "msb4a_p"))] == pytest.approx(3.0)


def test_array_wiring_refuses_a_capacitor_without_a_value():
    with pytest.raises(ValueError, match="line 1"):
        study("array_wiring").wiring("C1 topp msb4a_p\n")
