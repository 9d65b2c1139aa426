import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["cell_c", "cell_a", "cell_e", "cell_b", "cell_d"]


def write_case(folder):
    lines = [".subckt top A B"] + [f"X{i} A B {name}" for i, name in enumerate(NAMES)] + [".ends", ".end"]
    (folder / "top.spice").write_text("\n".join(lines) + "\n")
    library = folder / "spice"
    library.mkdir()
    for name in NAMES:
        (library / f"{name}.spice").write_text(f".subckt {name} A B\nR1 A B 1k\n.ends\n")
    return folder / "top.spice", library


def test_joined_subcircuits_in_name_order_whatever_the_hash_seed(tmp_path):
    netlist, library = write_case(tmp_path)
    outputs = []
    for seed in ("1", "2", "3"):
        out = tmp_path / f"joined_{seed}.spice"
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-m", "myskyclassdcells.netlist", str(netlist), "--spice",
                                 str(library), "--out", str(out)], cwd=ROOT, env=environment, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stderr
        outputs.append(out.read_text())
    assert outputs[0] == outputs[1] == outputs[2]
    order = [line.split()[1] for line in outputs[0].splitlines() if line.startswith(".subckt cell_")]
    assert order == sorted(NAMES)
