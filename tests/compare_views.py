"""Views of two commits compared byte by byte.

Each commit is checked out into its own git worktree and built there with `make primitives driver`; every text view
of the gallery and the driver (Magic scripts, subcircuits, symbols, sizing records, placement scripts, schematic and
LVS netlists, testbench decks, block symbols) must then be equal. xschem writes the schematic's absolute path into
each netlist, so each tree's own root is replaced by <root> before the comparison, and nothing else. Both builds
run with PYTHONHASHSEED=0, because up to commit 0f71900 the LVS netlist appended subcircuits in the order of a set.

    python3 tests/compare_views.py --base REV [--new REV] [--work DIR] [-j N]
"""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

VIEWS = ("tcl", "spice", "sym", "sizing", "driver/tcl", "driver/spice", "driver/sym", "driver/sizing",
         "driver/blocks", "xschem", "lvs", "benches", "blocksym")


class ViewsError(RuntimeError):
    pass


def view_files(build, root):
    """Relative path to normalised bytes of every view under build."""
    found = {}
    for folder in VIEWS:
        for path in sorted((Path(build) / folder).glob("*")):
            if path.is_file():
                found[f"{folder}/{path.name}"] = path.read_bytes().replace(str(root).encode(), b"<root>")
    return found


def differences(base_build, base_root, new_build, new_root):
    """Lines naming each view that is missing, extra or unequal; an empty base is an error."""
    base = view_files(base_build, base_root)
    new = view_files(new_build, new_root)
    if not base:
        raise ViewsError(f"no views under {base_build}")
    if not new:
        raise ViewsError(f"no views under {new_build}")
    lines = [f"missing in new: {name}" for name in sorted(base.keys() - new.keys())]
    lines += [f"only in new: {name}" for name in sorted(new.keys() - base.keys())]
    lines += [f"differs: {name}" for name in sorted(base.keys() & new.keys()) if base[name] != new[name]]
    return lines


def build(repo, rev, tree, jobs):
    """A worktree of rev at tree, built; its views counted."""
    if tree.exists():
        subprocess.run(["git", "-C", str(repo), "worktree", "remove", "--force", str(tree)], check=False)
        shutil.rmtree(tree, ignore_errors=True)
    subprocess.run(["git", "-C", str(repo), "worktree", "add", "--detach", "-q", str(tree), rev], check=True)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PYTHONHASHSEED="0")
    log = tree / "views_make.log"
    with open(log, "w") as out:
        done = subprocess.run(["make", f"-j{jobs}", "primitives", "driver"], cwd=tree, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise ViewsError(f"make failed at {rev}, see {log}")
    return tree / "build"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--base", required=True)
    parser.add_argument("--new", default="HEAD")
    parser.add_argument("--work", default="/tmp/compare_views")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)
    repo = Path(__file__).resolve().parents[1]
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    revs = {}
    for side, rev in (("base", args.base), ("new", args.new)):
        commit = subprocess.run(["git", "-C", str(repo), "rev-parse", rev], check=True, capture_output=True,
                                text=True).stdout.strip()
        revs[side] = (commit, work / side)
    try:
        builds = {side: build(repo, commit, tree, args.j) for side, (commit, tree) in revs.items()}
        lines = differences(builds["base"], revs["base"][1], builds["new"], revs["new"][1])
    except (ViewsError, subprocess.CalledProcessError) as error:
        print(f"views: error: {error}")
        return 2
    count = len(view_files(builds["new"], revs["new"][1]))
    for line in lines:
        print(line)
    verdict = "equal" if not lines else f"{len(lines)} unequal"
    print(f"views of {revs['new'][0][:7]} against {revs['base'][0][:7]}: {count} files, {verdict}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
