import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "scripts" / "device_currents.txt"


def script(name):
    found = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


device_currents = script("device_currents")
FOUND = {"pulldown": ("sky130_fd_pr__nfet_01v8", ["w=1.12", "l=0.15"]),
         "access": ("sky130_fd_pr__nfet_01v8", ["w=0.56", "l=0.15"]),
         "pullup": ("sky130_fd_pr__pfet_01v8", ["w=0.42", "l=0.15"])}
LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
i(vpulldown_1800) = -5.078429e-04
i(vpulldown_300) = -1.178e-12
i(vaccess_1800) = -2.4e-04
i(vaccess_300) = -2.7e-13
i(vpullup_1800) = 1.018957e-04
i(vpullup_300) = 2.386e-10
"""


@pytest.mark.parametrize("currents, expected", [((110, 100), "fast"), ((100, 110), "slow")])
def test_skew_in_both_orders(currents, expected):
    assert device_currents.skew(*currents) == expected


@pytest.mark.parametrize("current, expected", [(102, "typical"), (102.01, "fast"), (98, "typical"), (97.99, "slow")])
def test_skew_at_and_just_past_the_band(current, expected):
    assert device_currents.skew(current, 100) == expected


def table(nmos, pmos):
    """Currents of tt and of a section sf whose NMOS and PMOS currents are nmos and pmos times tt's."""
    typical = {(role, bias): 100.0 for role in FOUND for bias in device_currents.BIASES}
    section = {(role, bias): 100.0 * (pmos if role == "pullup" else nmos) for role, bias in typical}
    made = {}
    for temp in device_currents.TEMPERATURES:
        made["tt", temp] = dict(typical)
        made["sf", temp] = dict(section)
    return made


@pytest.mark.parametrize("nmos, pmos, expected", [
    (0.9, 1.2, "slow NMOS with fast PMOS"),
    (1.2, 0.9, "fast NMOS with slow PMOS"),
    (1.0, 1.0, "typical NMOS with typical PMOS"),
])
def test_behaviour_of_a_section(nmos, pmos, expected):
    assert device_currents.behaviour(table(nmos, pmos), "sf") == expected


def test_behaviour_that_changes_with_temperature_is_mixed():
    made = table(0.9, 1.2)
    made["sf", 125] = {key: value * 1.3 if key[0] != "pullup" else value for key, value in made["sf", 125].items()}
    text = device_currents.behaviour(made, "sf")
    assert text.startswith("mixed: slow NMOS with fast PMOS at -40 C and 1.8 V")
    assert "fast NMOS with fast PMOS at 125 C and 1.8 V" in text


def test_currents_from_a_log():
    found = device_currents.currents(LOG, FOUND)
    assert found["pulldown", 1.8] == pytest.approx(507.8429)
    assert found["pullup", 1.8] == pytest.approx(101.8957)
    assert found["access", 0.3] == pytest.approx(2.7e-7)


@pytest.mark.parametrize("old, new, message", [
    ("i(vaccess_300) = -2.7e-13\n", "", "the log prints no i\\(vaccess_300\\)"),
    ("-2.7e-13", "-2.7x-13", "i\\(vaccess_300\\) = '-2.7x-13' is not a number"),
    ("-2.7e-13", "2.7e-13", "which no access device at VGS = VDS conducts"),
    ("1.018957e-04", "-1.018957e-04", "which no pullup device at VGS = VDS conducts"),
    ("-5.078429e-04", "nan", "which no pulldown device"),
])
def test_missing_or_garbled_log_fails(old, new, message):
    assert old in LOG
    with pytest.raises(device_currents.CurrentsError, match=message):
        device_currents.currents(LOG.replace(old, new), FOUND)


def test_devices_of_the_schematic(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt dense6t_cell BL BLB WL VDD VSS VPB VNB\n"
                         "XPU0 q qb VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302\n"
                         "XPD0 q qb VSS VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15\n"
                         "XPG0 BL WL q VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15\n.ends\n")
    found = device_currents.devices(schematic)
    assert found["pullup"] == ("sky130_fd_pr__pfet_01v8", ["w=0.42", "l=0.15", "ad=0.1302"])
    assert found["access"][1] == ["w=0.56", "l=0.15"]

    schematic.write_text(schematic.read_text().replace("XPG0", "XPG9"))
    with pytest.raises(device_currents.CurrentsError, match="no device line XPG0"):
        device_currents.devices(schematic)
    with pytest.raises(device_currents.CurrentsError, match="file not found"):
        device_currents.devices(tmp_path / "absent.spice")


def test_committed_table_and_datasheet_name_the_same_skew():
    text = OUTPUT.read_text()
    assert text.startswith("# written by scripts/device_currents.py: ")
    verdicts = dict(line.split(None, 1) for line in text.split("typical within 2%:\n", 1)[1].splitlines())
    assert verdicts["fs"] == "slow NMOS with fast PMOS" and verdicts["sf"] == "fast NMOS with slow PMOS"
    saturation, subthreshold = (
        {words[0]: words[2:] for words in map(str.split, block.splitlines()) if len(words) == 5 and words[1] == "125"}
        for block in text.split("at VGS = VDS = ")[1:])

    # the datasheet's table at 125 C: pull-down and pull-up at 1.8 V, then at 0.3 V
    page = (ROOT / "doc" / "dense6t.rst").read_text()
    for section in ("tt", "ss", "ff", "sf", "fs"):
        cells = [saturation[section][0], saturation[section][2], subthreshold[section][0],
                 subthreshold[section][2], verdicts[section]]
        assert f"   * - {section}\n" + "".join(f"     - {cell}\n" for cell in cells) in page, section
