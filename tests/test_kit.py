from pathlib import Path

import pytest

from coasize import kit


@pytest.mark.parametrize("process", kit.CORNERS)
def test_corner_section_names_existing_files(process):
    lines = kit.model_section(process)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert any(f"parameters_fet_{process}.spice" in path for path in includes)
    for path in includes:
        assert Path(path).is_absolute() and Path(path).is_file(), path
    assert not any(line.startswith((".lib", ".endl")) for line in lines)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no section '.lib nokit'"):
        kit.model_section("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="kit model file not found"):
        kit.model_section("tt")
