"""The reader of the settings that signoff passes to a command bench."""
import pytest

from nowsem_meas.environment import read_environment
from nowsem_meas.waves import MeasureError

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def set_all(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_all_set(monkeypatch, tmp_path):
    set_all(monkeypatch, tmp_path)
    values = read_environment(NAMES)
    assert values["SIGNOFF_VDD"] == "1.8"
    assert values["SIGNOFF_DIR"] == str(tmp_path)


@pytest.mark.parametrize("name", NAMES)
def test_each_missing_name_fails(monkeypatch, tmp_path, name):
    set_all(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(MeasureError, match=name):
        read_environment(NAMES)


def test_empty_value_fails(monkeypatch, tmp_path):
    set_all(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        read_environment(NAMES)


def test_missing_netlist_file_fails(monkeypatch, tmp_path):
    set_all(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(MeasureError, match="is not a file"):
        read_environment(NAMES)


def test_folder_that_is_a_file_fails(monkeypatch, tmp_path):
    set_all(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "header.spice"))
    with pytest.raises(MeasureError, match="is not a folder"):
        read_environment(NAMES)
