import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post_step", ROOT / "benches/sky130/post_step.py")
post_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_step)

LOG = """Circuit: cdac8 bench
step_p = -0.0368
  step_n = 3.68e-2
supply = 1.8 V
Note: Simulation executed from .control section
"""


class BenchError(Exception):
    pass


def test_every_figure_in_digits_is_read_without_names():
    assert post_step.read_figures(LOG) == {"step_p": -0.0368, "step_n": 0.0368}


def test_only_the_named_figures_are_read():
    assert post_step.read_figures(LOG, ["step_n"], BenchError) == {"step_n": 0.0368}


def test_a_missing_named_figure_fails():
    with pytest.raises(BenchError, match="the run log has no step_a, step_b"):
        post_step.read_figures(LOG, ["step_p", "step_a", "step_b"], BenchError)


@pytest.mark.parametrize("extra, message", [("step_p = 0.1\n", "step_p is printed twice"),
                                            ("step_a = 1.2.3\n", "is not a number"),
                                            ("step_a = 1e999\n", "is not finite")])
def test_a_repeated_or_garbled_figure_fails(extra, message):
    with pytest.raises(BenchError, match=message):
        post_step.read_figures(LOG + extra, None, BenchError)


def test_a_named_figure_that_is_no_number_fails():
    with pytest.raises(BenchError, match="supply = '1.8 V' is not a number"):
        post_step.read_figures(LOG, ["supply"], BenchError)


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        post_step.read_log(tmp_path, BenchError)


def test_figures_print_as_name_and_number(capsys):
    post_step.print_figures({"dnl_lsb": 0.2264871, "seed": 34.0})

    assert capsys.readouterr().out == "dnl_lsb = 0.226487\nseed = 34\n"


def test_the_post_step_needs_its_folder(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["bench.py"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    with pytest.raises(SystemExit, match="bench: SIGNOFF_DIR is not set"):
        post_step.main("bench", "a bench", "kit", None, None, None, BenchError)


def test_a_failing_post_step_exits_with_the_bench_name(monkeypatch, tmp_path):
    def post(folder, kit):
        raise BenchError(f"no run in {folder} for {kit}")

    monkeypatch.setattr(sys, "argv", ["bench.py", "--kit", "sg13g2"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    with pytest.raises(SystemExit, match=f"bench: no run in {tmp_path} for sg13g2"):
        post_step.main("bench", "a bench", "kit", None, None, post, BenchError)
