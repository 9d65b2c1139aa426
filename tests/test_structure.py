import subprocess
import sys
from pathlib import Path

import pytest

from structure_walk import StructureError, circles, class_homes, modules

ROOT = Path(__file__).resolve().parent.parent


def package(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / "myskyclassdcells" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for folder in [tmp_path / "myskyclassdcells", *(tmp_path / "myskyclassdcells").rglob("*")]:
        if folder.is_dir():
            (folder / "__init__.py").touch()
    return tmp_path


@pytest.mark.parametrize("name", sorted(modules(ROOT)))
def test_every_module_imports_alone(name):
    done = subprocess.run([sys.executable, "-c", f"import {name}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]


def test_no_module_imports_one_that_imports_it_back():
    assert circles(ROOT) == []


def test_no_subpackage_imports_one_that_imports_it_back():
    assert circles(ROOT, packages=True) == []


def test_no_two_classes_of_the_library_share_a_name():
    assert {name: homes for name, homes in class_homes(ROOT).items() if len(homes) > 1} == {}


def test_a_class_name_in_two_modules_is_found(tmp_path):
    root = package(tmp_path, {"a.py": "class Pin:\n    pass\n", "sub/b.py": "def f():\n    class Pin:\n        pass\n",
                              "c.py": "class Other:\n    pass\n"})
    homes = class_homes(root)
    assert homes["Pin"] == ["myskyclassdcells.a", "myskyclassdcells.sub.b"] and homes["Other"] == ["myskyclassdcells.c"]


def test_two_modules_importing_each_other(tmp_path):
    root = package(tmp_path, {"a.py": "from .b import x\n", "b.py": "from . import a\nx = 1\n"})
    assert circles(root) == [["myskyclassdcells.a", "myskyclassdcells.b"]]


def test_an_import_inside_a_function_counts(tmp_path):
    root = package(tmp_path, {"a.py": "import myskyclassdcells.b\n",
                              "b.py": "def f():\n    from .a import y\n    return y\n"})
    assert circles(root) == [["myskyclassdcells.a", "myskyclassdcells.b"]]


def test_a_circle_through_a_third_module(tmp_path):
    root = package(tmp_path, {"a.py": "from .b import x\n", "b.py": "from .sub.c import x\n",
                              "sub/c.py": "from ..a import z\n"})
    assert circles(root) == [["myskyclassdcells.a", "myskyclassdcells.b", "myskyclassdcells.sub.c"]]


def test_a_chain_is_no_circle(tmp_path):
    root = package(tmp_path, {"a.py": "from .b import x\n", "b.py": "from .sub.c import x\n",
                              "sub/c.py": "import math\n"})
    assert circles(root) == [] and circles(root, packages=True) == []


def test_two_subpackages_through_different_modules(tmp_path):
    root = package(tmp_path, {"p/a.py": "from ..q.b import x\n", "q/c.py": "from ..p.d import y\n",
                              "p/d.py": "y = 1\n", "q/b.py": "x = 1\n"})
    assert circles(root) == []
    assert circles(root, packages=True) == [["myskyclassdcells.p", "myskyclassdcells.q"]]


def test_a_garbled_module_fails(tmp_path):
    root = package(tmp_path, {"a.py": "from .b import (x\n", "b.py": "x = 1\n"})
    with pytest.raises(SyntaxError):
        circles(root)


def test_no_package_fails(tmp_path):
    with pytest.raises(StructureError, match="no module"):
        circles(tmp_path)
