"""The datasheet's block figures at tt, from a model run without mismatch or from the mean-code bench."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_figures_come_from_the_file_that_the_mean_code_bench_names(tmp_path):
    shared = tmp_path / "dc_blocks" / "key" / "figures.json"
    shared.parent.mkdir(parents=True)
    shared.write_text(json.dumps({"rin_ohm": 50e3}))
    for vin_fs, verb in (("-0.5", "read from"), ("0", "measured here and saved to")):
        folder = tmp_path / "run" / "spec" / "dc" / f"tt_vin_fs_{vin_fs}"
        folder.mkdir(parents=True)
        (folder / "blocks_shared.txt").write_text(f"block figures {verb} {shared}\n")
    assert datasheet.model_figures(tmp_path / "run") == {"rin_ohm": 50e3}


def test_a_model_run_without_mismatch_comes_first(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "figures.json").write_text(json.dumps({"rin_ohm": 49e3}))
    assert datasheet.model_figures(tmp_path / "run") == {"rin_ohm": 49e3}


def test_no_figures_and_a_note_naming_a_missing_file_both_fail(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.model_figures(tmp_path / "run")
    folder = tmp_path / "run" / "spec" / "dc" / "tt_vin_fs_0"
    folder.mkdir(parents=True)
    (folder / "blocks_shared.txt").write_text(f"block figures read from {tmp_path / 'gone' / 'figures.json'}\n")
    with pytest.raises(SystemExit):
        datasheet.model_figures(tmp_path / "run")
