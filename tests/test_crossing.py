import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossing  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def _deck(res="high", cap="high"):
    return "\n".join([
        f"* run at ss, 1.045 V, 0 C, res {res}, cap {cap}",
        f".include {KIT}/continuous/parameters_fet_ss.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".temp 0",
    ]) + "\n"


def _value(text, name):
    return re.search(r"^\+\s*" + name + r"\s*=\s*(\S+)", text, re.M).group(1)


def test_passives_move_and_transistor_dimensions_stay(tmp_path):
    deck = crossing.swap_passives(_deck(), "high", "low", tmp_path)
    assert "parameters_res_low.spice" in deck and "parameters_cap_low.spice" in deck
    assert "res_low__cap_low__lin.spice" in deck
    assert "parameters_fet_ss.spice" in deck
    assert "res_high" not in deck and "cap_high" not in deck

    written = (tmp_path / "passives.spice").read_text()
    old = (KIT / "rescap/res_high__cap_high.spice").read_text()
    new = (KIT / "rescap/res_low__cap_low.spice").read_text()
    for name in ("tol_nfom", "tol_pfom", "tol_nw", "tol_poly"):
        assert _value(written, name) == _value(old, name) != _value(new, name)
    assert _value(written, "tol_m3") == _value(new, "tol_m3") != _value(old, "tol_m3")
    assert f'.include "{KIT}/rescap/' in written


def test_deck_at_the_wrong_corner_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="parameters_res_high"):
        crossing.swap_passives(_deck("low", "low"), "high", "low", tmp_path)


def test_deck_with_two_resistor_corners_fails(tmp_path):
    deck = _deck() + f".include {KIT}/continuous/parameters_res_high.spice\n"
    with pytest.raises(crossing.CrossingError, match="found 2"):
        crossing.swap_passives(deck, "high", "low", tmp_path)


def test_figures_skip_other_lines():
    text = "Doing analysis\nint1_dm_pm_deg = 84.19\nrow x, met\nvalue = nan\n"
    assert crossing.figures(text) == ["int1_dm_pm_deg = 84.19", "value = nan"]


def test_base_folder_takes_a_deck_or_a_command(tmp_path):
    for kind, name in (("deck", "run.sp"), ("command", "header.spice")):
        folder = tmp_path / kind / "spec" / "bench" / "ss_bin_7.0"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("")
        (folder / name).write_text("")
        assert crossing.base_folder(tmp_path / kind, "bench", "ss") == folder


def test_base_folder_refuses_an_empty_or_doubled_run(tmp_path):
    folder = tmp_path / "spec" / "bench" / "ss"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("")
    with pytest.raises(crossing.CrossingError, match="neither"):
        crossing.base_folder(tmp_path, "bench", "ss")
    (tmp_path / "spec" / "bench" / "ss_other").mkdir()
    with pytest.raises(crossing.CrossingError, match="found 2"):
        crossing.base_folder(tmp_path, "bench", "ss")


def test_bench_entry_needs_one_bench(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('[[bench]]\nname = "model"\ncommand = "python3 run.py"\n')
    assert crossing.bench_entry(config, "model")["command"] == "python3 run.py"
    with pytest.raises(crossing.CrossingError, match="found 0"):
        crossing.bench_entry(config, "ota")
    config.write_text("[[bench]\nname =")
    with pytest.raises(crossing.CrossingError, match="unread"):
        crossing.bench_entry(config, "model")
