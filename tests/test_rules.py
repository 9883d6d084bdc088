# Tests of the own layout rule checks

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

RULES = ["lu_b_violations", "m1_e_violations", "m1_f_violations", "mn_e_violations",
         "mn_f_violations", "tm2_br_violations"]


class Drawing:
    def __init__(self, filled=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")
        if filled:
            self.fill()

    def fill(self, skip=()):
        """A contacted tie and a 1 um square on every metal, far from the rest, so that each
        measured layer holds shapes and no rule counts them."""
        if "Activ" not in skip:
            self.box(rules.ACTIV, -500, -500, -499, -499)
            self.box(rules.PSD, -500.2, -500.2, -498.8, -498.8)
        if "Cont" not in skip:
            self.box(rules.CONT, -499.6, -499.6, -499.44, -499.44)
        for name, layer in rules.MEASURED_LAYERS.items():
            if name not in skip and name not in ("Activ", "Cont"):
                self.box(layer, -480, -500, -479, -499)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y):
        self.box(rules.ACTIV, x, y, x + 1, y + 1)
        self.box(rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        self.box(rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)

    def nplus(self, x, y):
        self.box(rules.ACTIV, x, y, x + 1, y + 1)

    def pair(self, layer, y, wide, narrow, space, run):
        """A wide and a narrow line side by side, facing over run."""
        self.box(layer, 0, y, run, y + wide)
        self.box(layer, 0, y + wide + space, run, y + wide + space + narrow)

    def save(self, folder, name):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def clean_drawing():
    drawing = Drawing()

    # devices near their ties, and a p+ area that needs no tie
    drawing.tie(0, 0)
    drawing.nplus(18.5, 0)
    drawing.nplus(0, -19.5)
    drawing.box(rules.NWELL, 40, 40, 60, 60)
    drawing.nplus(45, 45)

    # spaces at their limits, or beside narrow lines, or over short runs
    drawing.pair(rules.METAL1, 100, 0.5, 0.2, 0.22, 5)
    drawing.pair(rules.METAL1, 110, 0.3, 0.2, 0.18, 5)
    drawing.pair(rules.METAL1, 120, 0.5, 0.2, 0.18, 1.0)
    drawing.pair(rules.METAL1, 130, 12, 0.5, 0.6, 20)
    drawing.pair(rules.METALN["metal3"], 100, 0.5, 0.2, 0.24, 5)
    drawing.pair(rules.METALN["metal4"], 100, 12, 0.5, 0.6, 20)
    drawing.pair(rules.TOPMETAL2, 100, 6, 2, 5, 60)
    drawing.pair(rules.TOPMETAL2, 200, 6, 2, 2, 50)
    return drawing


def faulty_drawing():
    drawing = Drawing()

    # one N+ area out of reach
    drawing.tie(0, 0)
    drawing.nplus(18.5, 0)
    drawing.nplus(21.5, 0)

    # one space too small for each spacing rule
    drawing.pair(rules.METAL1, 100, 0.5, 0.2, 0.2, 5)
    drawing.pair(rules.METAL1, 130, 12, 0.5, 0.5, 20)
    drawing.pair(rules.METALN["metal2"], 100, 0.5, 0.2, 0.2, 5)
    drawing.pair(rules.METALN["metal5"], 130, 12, 0.5, 0.5, 20)
    drawing.pair(rules.TOPMETAL2, 100, 6, 2, 4, 60)
    return drawing


def test_clean_layout_has_no_violation(tmp_path):
    print("checking a clean drawing")
    figures = rules.check(clean_drawing().save(tmp_path, "clean.gds"))
    assert {name: figures[name] for name in RULES} == {name: 0 for name in RULES}


def test_each_rule_counts_its_one_violation(tmp_path):
    print("checking a drawing with one violation of each rule")
    figures = rules.check(faulty_drawing().save(tmp_path, "faulty.gds"))
    assert {name: figures[name] for name in RULES} == {name: 1 for name in RULES}


def test_wide_rule_ignores_narrow_lines(tmp_path):
    drawing = Drawing()
    drawing.pair(rules.METAL1, 0, 0.3, 0.3, 0.2, 5)
    figures = rules.check(drawing.save(tmp_path, "narrow.gds"))
    assert figures["m1_e_violations"] == 0


def test_tie_without_contact_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.box(rules.ACTIV, 0, 0, 1, 1)
    drawing.box(rules.PSD, -0.2, -0.2, 1.2, 1.2)
    drawing.nplus(5, 0)
    figures = rules.check(drawing.save(tmp_path, "uncontacted.gds"))
    assert figures["lu_b_violations"] == 1


def test_missing_file_fails():
    with pytest.raises(rules.RuleError):
        rules.check("/nonexistent/phenda_sampler.gds")
    assert rules.main(["/nonexistent/phenda_sampler.gds"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 4)
    with pytest.raises(rules.RuleError):
        rules.check(str(path))


def test_netlist_with_the_top_cell_passes(tmp_path, capsys):
    layout = clean_drawing().save(tmp_path, "clean.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.SUBCKT top a b\n.ends\n")
    assert rules.main(["--netlist", str(netlist), layout]) == 0
    assert "lu_b_violations = 0" in capsys.readouterr().out


def test_netlist_without_the_top_cell_fails(tmp_path):
    layout = clean_drawing().save(tmp_path, "clean.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert rules.main(["--netlist", str(netlist), layout]) == 1


def test_missing_netlist_fails(tmp_path):
    layout = clean_drawing().save(tmp_path, "clean.gds")
    assert rules.main(["--netlist", str(tmp_path / "none.spice"), layout]) == 1


# layouts without the measured layers

def test_empty_layout_fails(tmp_path):
    print("checking a drawing with no shapes")
    path = Drawing(filled=False).save(tmp_path, "empty.gds")
    with pytest.raises(rules.RuleError, match="no shapes"):
        rules.check(path)
    assert rules.main([path]) == 1


@pytest.mark.parametrize("layer", sorted(rules.MEASURED_LAYERS))
def test_layout_without_a_measured_layer_fails(tmp_path, capsys, layer):
    drawing = Drawing(filled=False)
    drawing.fill(skip=(layer,))
    path = drawing.save(tmp_path, "partial.gds")
    assert rules.main([path]) == 1
    captured = capsys.readouterr()
    assert layer in captured.err
    assert "violations" not in captured.out
