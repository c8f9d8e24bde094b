"""Sizing study: variants, drawn variants and the report"""

import hashlib

import pytest

from gatespacing import bench, study

from .conftest import ROOT

CONDITIONS = [bench.conditions()[name] for name in ("slow_m40C", "typ_27C")]


def write(tmp_path, text):
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


# variant reader

@pytest.mark.parametrize("text, message", [
    ('[[variant]]\nname = "x"\nnetlist = "layout"\n', "neither schematic nor extracted"),
    ('[[variant]]\nname = "../gds"\n', "not lower case"),
    ('[[variant]]\nname = "x"\n\n[[variant]]\nname = "x"\n', "given twice"),
    ('[[variant]]\nname = "x"\nls_rsc_x1 = {XD0 = 12}\n', "must map devices"),
    ('[[variant]]\nname = "x"\nnetlist = "extracted"\nls_rsc_x1 = {XMP3 = "m=2"}\n', "cannot draw"),
    ('[[variant]]\nname = "x"\nnetlist = "extracted"\nls_rsc_x1 = {XMN5 = "w=0.3u"}\n', "one size"),
    ('[[variant]]\nname = "x"\nnetlist = "extracted"\nls_rsc_x1 = {XD0 = "omit"}\n', "cannot be left out"),
    ('[[variant]]\nname = "x"\nnetlist = "extracted"\nls_bm_x1 = {XMP2 = "w=1u"}\n', "not drawn"),
    ('[[variant]\nname = "x"\n', "cannot read"),
], ids=["netlist", "name", "twice", "not_text", "multiplier", "string", "omit_d0", "undrawn", "garbled"])
def test_bad_variant_is_refused(tmp_path, text, message):
    with pytest.raises(bench.BenchError, match=message):
        study.variants(write(tmp_path, text))


def test_missing_study_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        study.variants(tmp_path / "none.toml")


def test_drawn_variant_just_inside_the_ring_is_read(tmp_path):
    text = '[[variant]]\nname = "x"\nnetlist = "extracted"\nls_rsc_x1 = {XD0 = "w=12u", XMR = "w=2u l=1u"}\n'
    (variant,) = study.variants(write(tmp_path, text))
    print(variant)
    assert (variant.netlist, variant.overrides) == ("extracted", {"ls_rsc_x1": {"XD0": "w=12u", "XMR": "w=2u l=1u"}})


def test_variants_of_the_project_are_read():
    found = {v.name: v.netlist for v in study.variants()}
    print(found)
    assert found["chosen"] == "extracted" and found["chosen_schematic"] == "schematic"
    assert found["first"] == "schematic"


# report

def figures(delay):
    return {"rsc_vin_min_v": 0.61, "rsc_delay_ps": delay, "rsc4_delay_ps": delay + 1}


def test_report_marks_each_row_with_its_netlist():
    rows = [(study.Variant("a", "on paper"), [figures(900.0), figures(300.0)]),
            (study.Variant("b", "drawn", netlist="extracted"), [figures(1029.0), bench.BenchError("x")])]
    text = study.report(rows, CONDITIONS, "title")
    print(text)
    lines = text.splitlines()
    marked = [line.split()[:3] for line in lines if line.split()[:1] in (["slow_m40C"], ["typ_27C"])]
    assert marked == [["slow_m40C", "schematic", "0.61"], ["typ_27C", "schematic", "0.61"],
                      ["slow_m40C", "extracted", "0.61"], ["typ_27C", "extracted", "failed"]]
    assert "1029" in lines[lines.index("b: drawn") + 2]


# drawn variants stay in their own folders

@pytest.mark.parametrize("folder, name", [
    ("build", "gds"), ("build", "extracted"), ("build", "lef"), ("", "build"), ("build/gds", "x"), ("", "lef"),
    ("build/study/../extracted", "x"),
], ids=["gds", "extracted", "lef", "whole_build", "inside_gds", "views", "climbing"])
def test_variant_folder_over_the_project_build_is_refused(folder, name):
    with pytest.raises(bench.BenchError, match="would write over"):
        study.variant_folder(ROOT / folder, name)


def test_drawing_into_the_project_build_is_refused_before_anything_is_written():
    before = digest(ROOT / "build" / "gds")
    with pytest.raises(bench.BenchError, match="would write over"):
        study.draw(study.Variant("gds", netlist="extracted"), ROOT / "build" / "gds")
    assert digest(ROOT / "build" / "gds") == before
    assert not (ROOT / "build" / "gds" / "sizes.toml").exists()


def test_variant_folder_beside_the_build_is_taken():
    assert study.variant_folder(ROOT / "build" / "study", "gds") == ROOT / "build" / "study" / "gds"


def digest(folder):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.glob("*")) if p.is_file()}


def test_drawn_variant_writes_only_into_its_folder(tmp_path):
    guarded = {name: digest(ROOT / "build" / name) for name in ("gds", "extracted", "lef")}
    views = {name: digest(ROOT / name) for name in ("lef",)}
    variant = study.Variant("probe", overrides={"ls_rsc_x1": {"XMR": "w=2u l=1u"}}, netlist="extracted")
    extracted = study.draw(variant, tmp_path / "probe")
    written = sorted(p.relative_to(tmp_path).as_posix() for p in tmp_path.rglob("*.spice"))
    print(written)
    assert extracted == tmp_path / "probe" / "extracted"
    assert "w=2u l=1u" in (tmp_path / "probe" / "cells" / "ls_rsc_x1.spice").read_text()
    assert (extracted / "ls_rsc_x1.spice").read_text().startswith("* ls_rsc_x1, extracted")
    assert {name: digest(ROOT / "build" / name) for name in guarded} == guarded
    assert {name: digest(ROOT / name) for name in views} == views


def test_drawn_variant_whose_schematic_does_not_match_fails(tmp_path, monkeypatch):
    # Draw the reservoir at 2u and hand signoff a schematic at 3u, which LVS must refuse
    real = bench.cell_netlists

    def other_schematic(netlist="schematic", overrides=None, **options):
        return real(netlist, {c: {} for c in (overrides or {})}, **options)

    monkeypatch.setattr(study, "cell_netlists", other_schematic)
    variant = study.Variant("probe", overrides={"ls_rsc_x1": {"XMR": "w=2u l=1u"}}, netlist="extracted")
    with pytest.raises(bench.BenchError, match="signoff extract"):
        study.draw(variant, tmp_path / "probe")


# widths of drawn variants

def write_lefs(folder, texts):
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    for cell, text in zip(study.DRAWN, texts):
        (folder / "lef" / f"{cell}.lef").write_text(text)


def test_drawn_widths_are_read_from_the_lef(tmp_path):
    write_lefs(tmp_path, ["MACRO a\n  SIZE 16.320 BY 7.560 ;\n", "MACRO b\n  SIZE 19.200 BY 7.560 ;\n"])
    widths = study.drawn_widths(tmp_path)
    assert widths == {"ls_rsc_x1": 16.32, "ls_rsc_x4": 19.2}
    rows = [(study.Variant("b", "drawn", netlist="extracted"), [figures(1029.0), figures(399.0)])]
    text = study.report(rows, CONDITIONS, "title", {"b": widths}, 0.48)
    print(text)
    assert "drawn ls_rsc_x1 16.32 um (34 sites), ls_rsc_x4 19.20 um (40 sites)" in text


@pytest.mark.parametrize("texts, message", [
    (["SIZE 16.320 BY 7.560 ;\n"], "cannot read"),
    (["MACRO a\n", "SIZE 19.200 BY 7.560 ;\n"], "0 SIZE statements"),
    (["SIZE 1 BY 2 ;\nSIZE 1 BY 2 ;\n", "SIZE 19.200 BY 7.560 ;\n"], "2 SIZE statements"),
    (["SIZE wide BY 7.560 ;\n", "SIZE 19.200 BY 7.560 ;\n"], "no width in um"),
], ids=["missing", "none", "twice", "garbled"])
def test_bad_lef_of_a_drawn_variant_fails(tmp_path, texts, message):
    write_lefs(tmp_path, texts)
    with pytest.raises(bench.BenchError, match=message):
        study.drawn_widths(tmp_path)
