# ------------------------------------------------------------------
# test_layout.py  --  Magic cell reader and the comparator's centroids
# ------------------------------------------------------------------
import glob
import os

import pytest

from nowsem_meas import layout
from nowsem_meas.layout import LayoutError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "layout_cells")
COMPARATOR = os.path.join(os.path.dirname(HERE), "build", "layout", "nowsem_comparator.mag")

# matched group: the two schematic devices whose fingers share a centroid
GROUPS = {
    "nmos pair":    ("xmn1", "xmn2"),
    "pmos pair":    ("xmp3", "xmp4"),
    "fold sources": ("xma1", "xma2"),
    "sink mirror":  ("xmb1", "xmb2"),
}
TOLERANCE_UM = 0.1


# ------------------------------------------------------------------
# reader on hand-written cells
# ------------------------------------------------------------------
def test_known_centres():
    centres = layout.instance_centres(os.path.join(CASES, "scaled.mag"))
    expected = {"xa": (15.5, 3.3), "xb": (5.5, 10.25), "xc": (4.75, 0.5), "xd": (2.0, -1.25)}
    assert set(centres) == set(expected)
    for name, (x, y) in expected.items():
        assert centres[name] == pytest.approx((x, y), abs=1e-9), name


def test_no_magscale_is_lambda():
    centres = layout.instance_centres(os.path.join(CASES, "unscaled.mag"))
    assert centres == {"xa": pytest.approx((31.0, 6.6), abs=1e-9)}


def test_centroid_and_fingers():
    centres = {"xm1a": (0.0, 1.0), "xm1b": (4.0, 3.0), "xm10": (9.0, 9.0), "xm2a": (1.0, 1.0)}
    assert layout.fingers(centres, "xm1") == ["xm1a", "xm1b"]
    assert layout.centroid(centres, ["xm1a", "xm1b"]) == pytest.approx((2.0, 2.0))
    with pytest.raises(LayoutError):
        layout.centroid(centres, ["xm1a", "xm3a"])
    with pytest.raises(LayoutError):
        layout.centroid(centres, [])


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(CASES, "garbled_*.mag"))),
                         ids=os.path.basename)
def test_garbled_cell_refused(path):
    with pytest.raises(LayoutError):
        layout.instance_centres(path)


def test_garbled_cases_present():
    assert len(glob.glob(os.path.join(CASES, "garbled_*.mag"))) == 6


def test_missing_cell_refused(tmp_path):
    with pytest.raises(LayoutError):
        layout.instance_centres(str(tmp_path / "absent.mag"))


# ------------------------------------------------------------------
# drawn comparator
# ------------------------------------------------------------------
@pytest.mark.parametrize("group", sorted(GROUPS))
def test_common_centroid(group):
    assert os.path.isfile(COMPARATOR), f"{COMPARATOR} is not drawn: run make layout first"
    comparator = layout.instance_centres(COMPARATOR)
    first, second = GROUPS[group]
    side_a = layout.fingers(comparator, first)
    side_b = layout.fingers(comparator, second)
    assert len(side_a) >= 2 and len(side_a) == len(side_b), \
        f"{group}: fingers {side_a} against {side_b}"
    xa, ya = layout.centroid(comparator, side_a)
    xb, yb = layout.centroid(comparator, side_b)
    assert abs(xa - xb) <= TOLERANCE_UM and abs(ya - yb) <= TOLERANCE_UM, \
        f"{group}: centroid ({xa:.3f}, {ya:.3f}) against ({xb:.3f}, {yb:.3f}) um"
