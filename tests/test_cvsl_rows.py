import shutil
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import regions  # noqa: E402
from yokedrail import kitdrc  # noqa: E402
from yokedrail.stick.__main__ import build  # noqa: E402

KIT = "ihp-sg13g2"
TEMPLATE = ROOT / "template" / "template.toml"
STICKS = [ROOT / "cells" / name / f"{name}.stick" for name in ("yo_tap", "yo_cvsl_and2")]
ACTIV, GATPOLY, PSD, NWELL, METAL1, BOUNDARY = (1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (189, 4)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cvsl")
    build(STICKS, TEMPLATE, KIT, None, folder / "gds", None)
    return folder


@pytest.fixture(scope="module")
def row(compiled):
    path = compiled / "row.gds"
    top = kitdrc.lay_row(compiled / "gds", [("yo_tap", False), ("yo_cvsl_and2", False), ("yo_tap", True)], path)
    return path, top


def rows(gates):
    return {(polygon.bbox().bottom, polygon.bbox().top) for polygon in gates.each()}


# DRAFT CELL

def test_cvsl_row_is_clean_in_kit_drc(row, tmp_path):
    path, top = row
    assert kitdrc.check(path, top, tmp_path) == Counter()


def test_cvsl_has_nmos_gates_below_nwell_and_two_pmos_gate_rows_in_it(compiled):
    activ, poly, psd, nwell = regions(compiled / "gds" / "yo_cvsl_and2.gds", ACTIV, GATPOLY, PSD, NWELL)
    gate = poly & activ
    nmos, pmos = gate - psd, gate & psd
    assert len(rows(nmos)) == 1 and (nmos & nwell).is_empty()
    assert len(rows(pmos)) == 2 and (pmos - nwell).is_empty()


def test_cvsl_is_one_row_high(compiled):
    boundary, = regions(compiled / "gds" / "yo_cvsl_and2.gds", BOUNDARY)
    assert boundary.bbox().height() == 7560


# KIT DRC ITSELF

def test_missing_report_is_refused(tmp_path):
    with pytest.raises(kitdrc.DrcError):
        kitdrc.read_report(tmp_path / "main.lyrdb", "row")


def test_report_on_another_top_cell_is_refused(tmp_path):
    report = tmp_path / "main.lyrdb"
    report.write_text("<report-database><top-cell>other</top-cell><items></items></report-database>")
    assert kitdrc.read_report(report, "other") == Counter()
    with pytest.raises(kitdrc.DrcError):
        kitdrc.read_report(report, "row")


def test_metal1_boxes_closer_than_m1b_give_a_marker(row, tmp_path):
    path, top = row
    broken = tmp_path / "row.gds"
    shutil.copy(path, broken)
    layout = db.Layout()
    layout.read(str(broken))
    metal1 = layout.cell(top).shapes(layout.layer(*METAL1))
    metal1.insert(db.DBox(1.0, 9.0, 2.0, 9.5))
    metal1.insert(db.DBox(2.1, 9.0, 3.1, 9.5))
    layout.write(str(broken))
    assert kitdrc.check(broken, top, tmp_path / "drc")["M1.b"] >= 1
