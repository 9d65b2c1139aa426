import pytest

from compare_views import ViewsError, differences, view_files


def tree(root, files):
    for name, text in files.items():
        path = root / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "build"


VIEWS = {"tcl/a.tcl": "box 0 0 10 10\n", "lvs/bias.spice": "** sch_path: {root}/xschem/bias.sch\n"}


def both(tmp_path, base_files, new_files):
    base_root, new_root = tmp_path / "base", tmp_path / "new"
    base = tree(base_root, {k: v.format(root=base_root) for k, v in base_files.items()})
    new = tree(new_root, {k: v.format(root=new_root) for k, v in new_files.items()})
    return differences(base, base_root, new, new_root)


def test_equal_views_with_their_own_roots_are_equal(tmp_path):
    assert both(tmp_path, VIEWS, VIEWS) == []


def test_one_byte_differs(tmp_path):
    changed = dict(VIEWS, **{"tcl/a.tcl": "box 0 0 10 11\n"})
    assert both(tmp_path, VIEWS, changed) == ["differs: tcl/a.tcl"]
    assert both(tmp_path, changed, VIEWS) == ["differs: tcl/a.tcl"]


def test_a_view_missing_or_extra(tmp_path):
    fewer = {"tcl/a.tcl": VIEWS["tcl/a.tcl"]}
    assert both(tmp_path / "1", VIEWS, fewer) == ["missing in new: lvs/bias.spice"]
    assert both(tmp_path / "2", fewer, VIEWS) == ["only in new: lvs/bias.spice"]


def test_another_path_is_not_normalised(tmp_path):
    moved = dict(VIEWS, **{"lvs/bias.spice": "** sch_path: /elsewhere/xschem/bias.sch\n"})
    assert both(tmp_path, VIEWS, moved) == ["differs: lvs/bias.spice"]


def test_files_outside_the_view_folders_are_not_views(tmp_path):
    assert view_files(tree(tmp_path, {"gds/a.gds": "x", "log/a.log": "y"}), tmp_path) == {}


@pytest.mark.parametrize("empty", ["base", "new"])
def test_no_views_is_an_error(tmp_path, empty):
    files = {"base": VIEWS, "new": VIEWS}
    files[empty] = {"gds/a.gds": "x"}
    with pytest.raises(ViewsError, match="no views"):
        both(tmp_path, files["base"], files["new"])
