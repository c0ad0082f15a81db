"""The mean-code bench's shared block figures: one measurement for the three inputs of a corner."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dc_bench", ROOT / "benches" / "dc_bench.py")
dc_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc_bench)


def environment(tmp_path, vin_fs, seed):
    folder = tmp_path / f"run_{vin_fs}_{seed}"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f"* tt\n.option seed={seed}\n.param vdd=1.8\n.param vin_fs={vin_fs}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    return folder, {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8",
                    "SIGNOFF_VREF": "0.9", "SIGNOFF_SEED": str(seed)}


def test_the_inputs_of_a_corner_share_one_measurement_and_a_seed_measures_again(tmp_path, monkeypatch):
    calls = []

    def measure(folder, env):
        calls.append(folder)
        return {"rin_ohm": 50e3, "dac_unit_a": [1e-6] * 7, "seed": env["SIGNOFF_SEED"]}

    monkeypatch.setattr(dc_bench, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(dc_bench.blocks, "measure", measure)
    figures = [dc_bench.block_figures(*environment(tmp_path, vin_fs, 0)) for vin_fs in (-0.5, 0.0, 0.5)]
    assert len(calls) == 1
    assert figures[0] == figures[1] == figures[2]
    assert figures[0]["dac_unit_a"] == [1e-6] * 7
    dc_bench.block_figures(*environment(tmp_path, 0.5, 1))
    assert len(calls) == 2
