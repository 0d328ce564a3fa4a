from pathlib import Path

import pytest

from coasize import spec
from coasize.spec import Condition

ROOT = Path(__file__).resolve().parent.parent

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 85
"""

ROWS = """
[[spec]]
name = "read_snm"
figure = "butterfly.read_snm"
min = 0.12
at = {temp = [-40, 125]}
"""


def project(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def read(tmp_path, files, config="top.toml"):
    return spec.read(project(tmp_path, files) / config, root=tmp_path)


def test_dense6t_with_its_includes(monkeypatch):
    monkeypatch.chdir(ROOT)
    specification = spec.read("signoff/dense6t.toml")

    assert list(specification.corners) == ["tt", "ss", "ff", "sf", "fs"]
    assert specification.files["read_snm"] == Path("signoff/dense6t.limits.toml")
    assert specification.files["read_snm_3sigma"] == Path("signoff/dense6t.rows.toml")
    assert specification.rows["read_snm_3sigma"]["statistic"] == "3sigma"
    assert {"write_margin_mismatch", "read_current_mismatch", "write_noise_margin"} <= set(specification.rows)
    assert specification.benches == ("butterfly", "write", "write_butterfly", "currents", "retention", "ncurve", "pattern")
    assert specification.cells == ("dense6t_cell", "dense6t_strap", "dense6t_tile8x8")

    assert specification.conditions("read_snm_mismatch") == [Condition("ff", 125), Condition("sf", 125)]
    assert specification.source("read_snm") == ("bench", "butterfly")
    assert specification.source("cell_area") == ("cell", "dense6t_cell")
    assert specification.source("drv") == ("bench", "retention")


@pytest.mark.parametrize("include", ['"limits.toml"', '["limits.toml"]'])
def test_include_as_path_or_list(tmp_path, include):
    specification = read(tmp_path, {"top.toml": f"include = {include}\n" + ROWS, "limits.toml": CORNERS})
    assert list(specification.corners) == ["tt", "ss"]
    assert specification.files["read_snm"] == tmp_path / "top.toml"


def test_include_is_relative_to_the_root(tmp_path):
    files = {"signoff/top.toml": 'include = "signoff/limits.toml"\n' + ROWS, "signoff/limits.toml": CORNERS}
    assert list(read(tmp_path, files, "signoff/top.toml").corners) == ["tt", "ss"]


def test_conditions():
    rows = {
        "own": {"name": "own", "figure": "b.x", "at": {"temp": [-40, 125]}},
        "single": {"name": "single", "figure": "b.x", "at": {"temp": 125}, "corners": ["ss"]},
        "corner": {"name": "corner", "figure": "b.x"},
        "supply": {"name": "supply", "figure": "b.x", "at": {"temp": [27], "vdd": 1.6}},
        "unknown": {"name": "unknown", "figure": "b.x", "corners": ["nokit"]},
    }
    corners = {"tt": {"name": "tt", "temp": 27}, "ss": {"name": "ss", "temp": 85}}
    specification = spec.Specification(Path("top.toml"), corners, rows, {name: Path("top.toml") for name in rows},
                                       ("b",), ())

    assert specification.conditions("own") == [("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125)]
    assert specification.conditions("single") == [("ss", 125)]
    assert specification.conditions("corner") == [("tt", 27), ("ss", 85)]
    with pytest.raises(spec.SpecError, match="row supply varies vdd, and only temp is read here"):
        specification.conditions("supply")
    with pytest.raises(spec.SpecError, match="row unknown names the corner 'nokit', which top.toml does not define"):
        specification.conditions("unknown")


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="specification file not found: .*absent.toml"):
        spec.read(tmp_path / "absent.toml", root=tmp_path)


def test_garbled_file(tmp_path):
    with pytest.raises(spec.SpecError, match="limits.toml: not valid TOML"):
        read(tmp_path, {"top.toml": 'include = "limits.toml"\n' + ROWS, "limits.toml": CORNERS + "[[spec]\n"})


@pytest.mark.parametrize("files, message", [
    ({"top.toml": 'include = "absent.toml"\n' + CORNERS + ROWS}, "top.toml: includes absent.toml, which is not found"),
    ({"top.toml": "include = 3\n" + CORNERS + ROWS}, "include is neither a path nor a list of paths"),
    ({"top.toml": 'include = "top.toml"\n' + CORNERS + ROWS}, "includes .*top.toml, which includes it again"),
    ({"top.toml": CORNERS + '[[spec]]\nfigure = "butterfly.read_snm"\n'}, "top.toml: a \\[\\[spec\\]\\] row has no name"),
    ({"top.toml": CORNERS + '[[spec]]\nname = "read_snm"\n'}, "top.toml: row read_snm has no figure"),
    ({"top.toml": 'include = "limits.toml"\n' + ROWS, "limits.toml": CORNERS + ROWS},
     "row read_snm, which .*top.toml holds already"),
    ({"top.toml": CORNERS + CORNERS + ROWS}, "corner tt is defined twice"),
    ({"top.toml": '[[corner]]\nname = "tt"\n' + ROWS}, "a \\[\\[corner\\]\\] has no temp"),
    ({"top.toml": ROWS}, "no \\[\\[corner\\]\\] in it or its includes"),
    ({"top.toml": CORNERS}, "no \\[\\[spec\\]\\] rows in it or its includes"),
    ({"top.toml": 'include = "limits.toml"\nkit = "nokit"\n' + ROWS, "limits.toml": 'kit = "sky130"\n' + CORNERS},
     "limits.toml: sets kit, which .*top.toml sets otherwise"),
    ({"top.toml": "spec = 3\n" + CORNERS}, "spec is not a list of \\[\\[spec\\]\\] tables"),
])
def test_bad_configuration_fails(tmp_path, files, message):
    with pytest.raises(spec.SpecError, match=message):
        read(tmp_path, files)
