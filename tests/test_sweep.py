# ==============================================================================
# test_sweep.py               Transfer deck choice of the mismatch bench
# ==============================================================================
import pytest

from husmo import blocks, sweep


@pytest.mark.parametrize("temperature, decks", [(-40, [sweep.STAIRCASE, sweep.RAMP]),
                                                (-0.5, [sweep.STAIRCASE, sweep.RAMP]),
                                                (0, [sweep.LINEARITY]), (27, [sweep.LINEARITY]),
                                                (125, [sweep.LINEARITY])])
def test_staircase_only_in_the_cold(temperature, decks):
    assert sweep.decks_for(temperature) == decks


@pytest.mark.parametrize("temperature", [-40, 27, 125])
def test_staircase_on_request(temperature):
    assert sweep.decks_for(temperature, staircase=True) == [sweep.STAIRCASE, sweep.RAMP]


def test_both_decks_write_one_table():
    for path in (sweep.LINEARITY, sweep.STAIRCASE, sweep.RAMP):
        text = path.read_text()
        assert "wrdata linearity.dat code iout vc vsum vdump viref vdd iref" in text, path
        assert ".include cells/husmo.spice" in text, path


@pytest.mark.parametrize("text", [None, "", "cold", "-40 C"])
def test_temperature_missing_or_garbled(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(blocks.BlockError):
        sweep.corner_temperature()


def test_temperature_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert sweep.corner_temperature() == -40.0


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert sweep.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not started by signoff" in err
