"""Shared test fixtures"""

import subprocess
import sys
from pathlib import Path

import pytest

from gatespacing import qa
from gatespacing import template as template_module
from gatespacing.cells import GENERATORS
from gatespacing.cells.slice import Context
from gatespacing.tech import load_rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def context():
    return Context(template_module.load(), load_rules())


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build every cell once into a folder of the test session."""
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "gatespacing", "build", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="session")
def cell_names():
    return sorted(GENERATORS)


@pytest.fixture
def fake_deck(monkeypatch, tmp_path):
    """Replace the KLayout run with one that writes a given report."""
    def plant(text):
        def run(command, **_):
            report = next(arg.split("=", 1)[1] for arg in command if arg.startswith("report="))
            if text is not None:
                with open(report, "w") as handle:
                    handle.write(text)
            return subprocess.CompletedProcess(command, 0, "", "")
        monkeypatch.setattr(qa.subprocess, "run", run)
        gds = tmp_path / "cell.gds"
        gds.write_bytes(b"stand-in; the deck is not run")
        return gds
    return plant


def report_database(items, categories, summary):
    """A report database as a deck writes it, with items of (rule, detail, values) in the cell gr_inv_x1."""
    category_xml = "".join(f"<category><name>{name}</name><categories/></category>" for name in categories)
    item_xml = ""
    for rule, detail, values in items:
        value_xml = "".join(f"<value>{value}</value>" for value in values)
        item_xml += (f"<item><tags/><category>'{rule}'.'{detail}'</category><cell>gr_inv_x1</cell>"
                     f"<values>{value_xml}</values></item>")
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><description>{summary}</description>'
            f"<categories>{category_xml}</categories><cells/><items>{item_xml}</items></report-database>\n")


def edited(source, change, folder):
    """A copy of a project file in folder with one text replaced, which the file must hold."""
    text = Path(source).read_text()
    assert change[0] in text
    copy = Path(folder) / Path(source).name
    copy.write_text(text.replace(*change))
    return copy


def of_case(findings, name):
    """The findings of a deck case: those in its own cell and in the cells named name__part below it."""
    return [f for f in findings if f.cell == name or f.cell.startswith(name + "__")]


def judge_case(findings, case):
    """Print a deck case's findings and hold their (rule, detail) pairs to the ones the case expects."""
    found = of_case(findings, case.name)
    for finding in found:
        print(f"{case.name}: {finding.line()}")
    verdict = {(f.rule, f.detail) for f in found}
    print(f"{case.name} ({case.about}): expected {sorted(case.expected)}, found {sorted(verdict)}")
    assert verdict == case.expected


def deck_refuses(script, values, tmp_path, message):
    """Run a deck by hand with the given -rd values on a layout that is never read: it must stop, say message
    and write no report."""
    command = ["klayout", "-b", "-r", str(script), "-rd", f"input={tmp_path / 'never_read.gds'}",
               "-rd", f"report={tmp_path / 'r.lyrdb'}"]
    for key, setting in values.items():
        command += ["-rd", f"{key}={setting}"]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stderr[:300])
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "r.lyrdb").exists()
