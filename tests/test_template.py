"""Slice template file"""

import subprocess
import sys

import pytest

from gatespacing import template
from gatespacing.template import TemplateError

from .conftest import ROOT


def test_library_file_loads():
    t = template.load()
    print(f"template: site {t.site_name} {t.site_width} x {t.height}, VDDL at {t.vddl_y}")
    assert t.vddl_y == pytest.approx(t.height / 2)
    assert t.contact_pitch <= t.ring_contact_pitch


def edited(tmp_path, old, new):
    text = template.LIBRARY_FILE.read_text()
    assert old in text, old
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("height = 7.56", "height = 7.98", "VDDL"),
    ("height_step = 0.84", "height_step = 0.42", "height step"),
    ("height = 7.56", "height = 7.565", "Metal1 tracks"),
    ("contact_pitch = 0.48", "contact_pitch = 0.505", "contact pitch"),
    ("max_top = 4.32", "max_top = 4.325", "island top"),
    ("ptap_top = 3.54", "ptap_top = 3.80", "out of order"),
])
def test_contradictory_template_is_refused(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        template.load(edited(tmp_path, old, new))


def test_values_at_their_limits_pass(tmp_path):
    path = edited(tmp_path, "contact_pitch = 0.48", "contact_pitch = 0.50")
    assert template.load(path).contact_pitch == 0.50
    path = edited(tmp_path, "height = 7.56", "height = 8.40")
    assert template.load(path).vddl_y == 4.20


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[site\nname = ", "not valid TOML"),
    ("[site]\nname = \"gsSite\"\n", "has no height"),
])
def test_missing_or_garbled_file_is_refused(tmp_path, text, message):
    path = tmp_path / "library.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TemplateError, match=message):
        template.load(path)


def test_non_number_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="not a number"):
        template.load(edited(tmp_path, "width = 0.60", 'width = "wide"'))


@pytest.mark.parametrize("new", ["well = [0.00, 0.90, 2.88]", "well = [0.00, 0.90, 2.88, \"top\"]",
                                 "well = [2.88, 0.90, 0.00, 3.39]", "well = [0.00, 3.39, 2.88, 0.90]",
                                 "well = 2.88"], ids=["three", "text", "x_reversed", "y_reversed", "number"])
def test_garbled_box_is_refused(tmp_path, new):
    with pytest.raises(TemplateError, match="not a box"):
        template.load(edited(tmp_path, "well = [0.00, 0.90, 2.88, 3.39]", new))


def test_missing_box_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"\[island\] has no well"):
        template.load(edited(tmp_path, "well = [0.00, 0.90, 2.88, 3.39]", ""))


@pytest.mark.parametrize("arguments, message", [
    (["build", "nosuchcell"], "unknown cell nosuchcell"),
    (["build", "--library", "{missing}", "gr_inv_x1"], "cannot read"),
    (["build", "--library", "{garbled}", "gr_inv_x1"], "not valid TOML"),
])
def test_command_line_errors_exit_2(tmp_path, arguments, message):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[rails\n")
    arguments = [a.format(missing=tmp_path / "none.toml", garbled=garbled) for a in arguments]
    result = subprocess.run([sys.executable, "-m", "gatespacing", *arguments, "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
