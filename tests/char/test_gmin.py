import pytest

from itsel.char import spice


def test_gmin_comes_from_the_configuration():
    assert spice.GMIN == spice.gmin() == 1e-15


@pytest.mark.parametrize("text, value", [
    ('[spice]\noptions = "gmin=1e-15"\n', 1e-15),
    ('[spice]\noptions = "reltol=1e-4 gmin=2e-15 abstol=1e-14"\n', 2e-15),
])
def test_gmin_is_read_among_other_options(tmp_path, text, value):
    path = tmp_path / "itsel.toml"
    path.write_text(text)
    assert spice.gmin(path) == value


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = []\n', "cannot read \\[spice\\] options"),
    ('[spice]\noptions = "reltol=1e-4"\n', "must set gmin once"),
    ('[spice]\noptions = "gmin=1e-15 gmin=1e-12"\n', "must set gmin once"),
    ('[spice]\noptions = "mygmin=1e-15"\n', "must set gmin once"),
    ('[spice]\noptions = "gmin=small"\n', "gmin=small is no number"),
    ('[spice]\noptions = "gmin=0"\n', "gmin must be above zero"),
    ('[spice]\noptions = "gmin=1e-15"\n[spice\n', "cannot read \\[spice\\] options"),
])
def test_a_missing_or_garbled_gmin_fails(tmp_path, text, message):
    path = tmp_path / "itsel.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.gmin(path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.gmin(tmp_path / "none.toml")
