import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import write_n_typ  # noqa: E402


def test_value_from_a_log():
    assert write_n_typ.n_typ_from_log("gm_over_id = 32.6\nn_typ = 1.1851\n") == pytest.approx(1.1851)


@pytest.mark.parametrize("text", ["", "n_typ = \n", "n_typ = 1.2\nn_typ = 1.3\n", "n_typ = 11.9\n",
                                  "n_typ = 0.59\n"])
def test_bad_logs_fail(text):
    with pytest.raises(ValueError):
        write_n_typ.n_typ_from_log(text)


def test_include_names_its_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("n_typ = 1.2000\n")
    text = write_n_typ.include_text(1.2, str(log))
    assert ".param n_typ = 1.2000" in text
    assert write_n_typ.RUN in text


def test_missing_log_fails(tmp_path, capsys):
    assert write_n_typ.main(["write_n_typ.py", str(tmp_path / "none.log")]) == 1
