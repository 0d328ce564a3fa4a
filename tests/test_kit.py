from pathlib import Path

import pytest

from coasize import kit, spec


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


class ReadError(ValueError):
    pass


@pytest.mark.parametrize("data, message", [
    ("name = 'caf\u00e9'\n".encode("latin-1"), "not UTF-8 text, byte 0xe9 at offset 11"),
    (b"name = 'x'\n\x00\x01\x02", "a binary file, not TOML text"),
    (b"name = \n", "not valid TOML"),
])
def test_file_that_is_no_toml_text_fails_naming_it(tmp_path, data, message):
    path = tmp_path / "bad.toml"
    path.write_bytes(data)

    with pytest.raises(ReadError, match=f"^{path}: {message}"):
        kit.read_toml(path, ReadError, "test")


def test_utf8_text_reads():
    path = Path(__file__).parent / "cases" / "sizing" / "good.toml"
    assert kit.read_toml(path, ReadError, "test")["name"] == "good"


def test_specification_file_that_is_not_utf8_fails_naming_it(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes("# r\u00e9sum\u00e9\n[[spec]]\nname = 'a'\nfigure = 'b.c'\n".encode("latin-1"))

    with pytest.raises(spec.SpecError, match=f"^{path}: not UTF-8 text"):
        spec.load(path)


def test_missing_file_names_it(tmp_path):
    with pytest.raises(ReadError, match=f"test file not found: {tmp_path / 'absent.toml'}"):
        kit.read_toml(tmp_path / "absent.toml", ReadError, "test")
