import os
import tomllib
from pathlib import Path

KIT = "sky130"
GRID_UM = 0.005
MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15

MODELS = {
    ("pullup", "svt"): "sky130_fd_pr__pfet_01v8",
    ("pulldown", "svt"): "sky130_fd_pr__nfet_01v8",
    ("pulldown", "lvt"): "sky130_fd_pr__nfet_01v8_lvt",
    ("access", "svt"): "sky130_fd_pr__nfet_01v8",
    ("access", "lvt"): "sky130_fd_pr__nfet_01v8_lvt",
}

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit model file not found: {path} (is PDK_ROOT set?)")
    return path


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def model_section(process):
    """The lines of one corner's section of the kit's model library, includes made absolute.

    ngspice's .lib statement reads the whole library and took 6 s to 8 s here, while the same
    includes written out load in under a second.
    """
    library = model_library()
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            return lines
        if inside and words:
            if words[0] == ".include":
                lines.append(f".include {library.parent / words[1]}")
            elif not line.startswith("*"):
                lines.append(line)
    raise ValueError(f"{library}: no section '.lib {process}'")


def read_toml(path, error, what):
    """A TOML file's table. A file that is missing, unreadable, not UTF-8 text or not TOML raises error naming it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} file not found: {path}")
    try:
        data = path.read_bytes()
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    if b"\0" in data:
        raise error(f"{path}: a binary file, not TOML text")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as failure:
        raise error(f"{path}: not UTF-8 text, byte 0x{data[failure.start]:02x} at offset {failure.start}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML: {failure}") from None
