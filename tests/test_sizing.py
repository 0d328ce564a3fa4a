import subprocess
import sys
from pathlib import Path

import pytest

from coasize import sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


def with_value(tmp_path, key, value):
    lines = []
    for line in (CASES / "good.toml").read_text().splitlines():
        if line.split("=")[0].strip() == key:
            line = f"{key} = {value}"
        lines.append(line)
    path = tmp_path / f"{key}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_case_loads():
    loaded = sizing.load(CASES / "good.toml")
    assert loaded.name == "good"
    assert loaded.pulldown_flavour == "svt"
    assert loaded.access_flavour == "svt"


def test_dense6t_sizing():
    dense = sizing.load(ROOT / "cells" / "dense6t" / "sizing.toml")
    assert dense.name == "dense6t"
    assert dense.pullup_width == pytest.approx(0.42)
    assert dense.access_width == pytest.approx(0.465)
    assert dense.pulldown_width == pytest.approx(0.745)
    assert dense.length == pytest.approx(0.15)
    assert dense.pullup_ratio == pytest.approx(0.42 / 0.465)
    assert dense.cell_ratio == pytest.approx(0.745 / 0.465)
    assert (dense.pulldown_flavour, dense.access_flavour) == ("lvt", "lvt")


@pytest.mark.parametrize(
    "case, key",
    [
        ("missing_key", "access_width"),
        ("garbled_key", "access_width"),
        ("unknown_key", "pullup_flavour"),
        ("flavour", "pulldown_flavour"),
        ("nokit", "kit"),
    ],
)
def test_bad_case_names_key(case, key):
    with pytest.raises(sizing.SizingError, match=key):
        sizing.load(CASES / f"{case}.toml")


@pytest.mark.parametrize("above, below, message", [
    ("length = 0.15\n", "", "unknown key 'length' at the top level"),
    ('pulldown_flavour = "svt"\n', "", "unknown key 'pulldown_flavour' at the top level"),
    ("[sizng]\npullup_width = 0.42\n", "", r"unknown table \[sizng\]"),
    ("", "[extra]\n", r"unknown table \[extra\]"),
])
def test_top_level_holds_only_name_kit_and_sizing(tmp_path, above, below, message):
    path = tmp_path / "extra.toml"
    path.write_text((CASES / "good.toml").read_text().replace("[sizing]", f"{above}[sizing]") + below)

    with pytest.raises(sizing.SizingError, match=f"{path}: {message}"):
        sizing.load(path)


def test_missing_name(tmp_path):
    path = tmp_path / "no_name.toml"
    path.write_text((CASES / "good.toml").read_text().replace('name = "good"\n', ""))
    with pytest.raises(sizing.SizingError, match="'name'"):
        sizing.load(path)


def test_missing_sizing_table(tmp_path):
    path = tmp_path / "no_table.toml"
    path.write_text('name = "no_table"\nkit = "sky130"\n')
    with pytest.raises(sizing.SizingError, match=r"\[sizing\]"):
        sizing.load(path)


def test_invalid_toml_names_file():
    path = CASES / "invalid.toml"
    with pytest.raises(sizing.SizingError, match="not valid TOML") as error:
        sizing.load(path)
    assert str(path) in str(error.value)


def test_missing_file_names_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(sizing.SizingError, match="not found") as error:
        sizing.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("value", ["true", '"0.42"', "[0.42]", "inf", "nan"])
def test_width_not_a_number(tmp_path, value):
    with pytest.raises(sizing.SizingError, match="pullup_width"):
        sizing.load(with_value(tmp_path, "pullup_width", value))


@pytest.mark.parametrize("key, value", [
    ("pullup_width", 0.421),
    ("access_width", 0.5625),
    ("pulldown_width", 1.119),
    ("length", 0.152),
])
def test_off_grid(tmp_path, key, value):
    with pytest.raises(sizing.SizingError, match=f"{key} .*grid"):
        sizing.load(with_value(tmp_path, key, value))


@pytest.mark.parametrize("key", sizing.WIDTH_KEYS)
def test_width_just_under_least(tmp_path, key):
    with pytest.raises(sizing.SizingError, match=f"{key} .*least width"):
        sizing.load(with_value(tmp_path, key, 0.415))


@pytest.mark.parametrize("key", sizing.WIDTH_KEYS)
def test_width_at_least(tmp_path, key):
    loaded = sizing.load(with_value(tmp_path, key, 0.42))
    assert getattr(loaded, key) == pytest.approx(0.42)


def test_length_under_least(tmp_path):
    with pytest.raises(sizing.SizingError, match="length .*least length"):
        sizing.load(with_value(tmp_path, "length", 0.145))


def test_length_at_least(tmp_path):
    assert sizing.load(with_value(tmp_path, "length", 0.15)).length == pytest.approx(0.15)


@pytest.mark.parametrize("key", sizing.FLAVOUR_KEYS)
@pytest.mark.parametrize("value", ['"hvt"', '"LVT"', "1"])
def test_flavour_not_svt_or_lvt(tmp_path, key, value):
    with pytest.raises(sizing.SizingError, match=key):
        sizing.load(with_value(tmp_path, key, value))


@pytest.mark.parametrize("key", sizing.FLAVOUR_KEYS)
def test_lvt_flavour_loads(tmp_path, key):
    assert getattr(sizing.load(with_value(tmp_path, key, '"lvt"')), key) == "lvt"


def test_netlist_command_rejects_bad_sizing(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "coasize.cli", "netlist", str(CASES / "missing_key.toml"), "--out", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 2
    assert "access_width" in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []
