"""Stage 1: the kit record (the specification, section 2.1)."""
import os
import re
from pathlib import Path

import pytest

from pohit.kit import KitError, load_kit, Conditions
from pohit.spice import run_deck


def test_kit_record(kit):
    assert kit.name == "sky130A" and kit.library == "sky130_fd_sc_hd"
    c = kit.conditions
    assert (c.section, c.temperature, c.vdd) == ("tt", 25.0, 1.80)
    assert kit.reference_liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.cell_ports("inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.layout("inv_1").is_file()


def test_conditions_parse():
    assert Conditions.from_corner("ss_n40C_1v60") == Conditions("ss_n40C_1v60", "ss", -40.0, 1.60)
    with pytest.raises(KitError, match="tt25"):
        Conditions.from_corner("tt25")


def test_wrong_kit_name_is_named():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_missing_cell_is_named(kit):
    with pytest.raises(KitError, match="nocell_1"):
        kit.cell_subckt("nocell_1")
    with pytest.raises(KitError, match="nocell_1"):
        kit.layout("nocell_1")


def test_missing_corner_liberty_is_named():
    with pytest.raises(KitError, match="reference Liberty"):
        load_kit("sky130A", "tt_033C_1v80")


def test_missing_file_is_named(tmp_path, monkeypatch):
    """A kit tree whose reference Liberty folder is missing."""
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    fake = tmp_path / "sky130A"
    (fake / "libs.ref" / "sky130_fd_sc_hd").mkdir(parents=True)
    (fake / "libs.tech").symlink_to(real / "libs.tech")
    for sub in ("spice", "mag", "gds"):
        (fake / "libs.ref" / "sky130_fd_sc_hd" / sub).symlink_to(real / "libs.ref" / "sky130_fd_sc_hd" / sub)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"reference Liberty missing"):
        load_kit("sky130A")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit()


INV_DELAY = """* inv_1 delay, {form} model form
{models}
.include "{netlist}"
.temp {temp}
VDD vdd 0 {vdd}
VIN a 0 PWL(0 0 100p 0 200p {vdd})
X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
C1 y 0 5f
.tran 1p 1n
.measure tran tpd trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.end
"""


def test_short_and_full_model_forms_agree(kit, tmp_path):
    """The FET files with their parameter files give the same inv_1 delay, to the digit ngspice
    prints, as the kit's whole combined model library (which loads about 20 times slower)."""
    got = {}
    for form in ("short", "full"):
        deck = INV_DELAY.format(form=form, models="\n".join(kit.model_lines(form)), netlist=kit.cell_netlist,
                                temp=kit.conditions.temperature, vdd=kit.conditions.vdd, half=kit.conditions.vdd / 2)
        res = run_deck(deck, tmp_path / form, expect=["tpd"])
        line = [l for l in res.stdout.splitlines() if re.match(r"^tpd\s*=", l)]
        assert len(line) == 1
        got[form] = line[0].split()[2]          # the printed digits
        assert 10e-12 < res.only()["tpd"] < 200e-12
    assert got["short"] == got["full"], got
