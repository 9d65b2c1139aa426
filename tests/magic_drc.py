import re
import subprocess
from pathlib import Path

from myskyclassdcells.tech import magic_rcfile

CHECK = """load {cell}
select top cell
puts "BOX [box values]"
drc on
drc style drc(full)
drc check
drc catchup
set found [drc listall why]
foreach {{why boxes}} $found {{puts "WHY [llength $boxes] $why"}}
puts "DONE [expr {{[llength $found] / 2}}]"
quit -noprompt
"""


class DrcError(RuntimeError):
    pass


def build_cell(instance, folder):
    """Views of an instance written to folder and drawn by Magic there; the path of its .mag."""
    folder = Path(folder)
    instance.write(str(folder))
    for sub in ("gds", "mag"):
        (folder / sub).mkdir(exist_ok=True)
    script = (folder / "tcl" / f"{instance.name}.tcl").read_text().replace(f"{folder}/", "")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())], input=script, text=True,
                   cwd=folder, capture_output=True, timeout=300, check=True)
    path = folder / "mag" / f"{instance.name}.mag"
    if not path.is_file():
        raise DrcError(f"Magic wrote no {path}")
    return path


def drc_errors(mag):
    """Magic's full DRC of one .mag: the count of error boxes by rule text.

    A cell that Magic cannot read or finds in another technology, an empty cell, a run that fails or times out and output without the closing
    line raise DrcError, so that a check that did not run never reads as clean.
    """
    mag = Path(mag)
    if not mag.is_file():
        raise DrcError(f"no layout {mag}")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile())],
                             input=CHECK.format(cell=mag.stem), text=True, cwd=mag.parent, capture_output=True,
                             timeout=600)
    except subprocess.TimeoutExpired as error:
        raise DrcError(f"Magic's DRC of {mag.stem} timed out") from error
    output = run.stdout
    if run.returncode or re.search(r"couldn't be read|Creating new cell|Error in loading", output):
        raise DrcError(f"Magic could not check {mag}: {output[-500:]}{run.stderr[-500:]}")
    box = re.search(r"^BOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", output, re.M)
    done = re.search(r"^DONE (\d+)$", output, re.M)
    if not box or not done:
        raise DrcError(f"Magic's DRC of {mag.stem} gave no result: {output[-500:]}")
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    if (x1 - x0) * (y1 - y0) <= 1:
        raise DrcError(f"{mag.stem} holds no shape")
    errors = {why: int(count) for count, why in re.findall(r"^WHY (\d+) (.+)$", output, re.M)}
    if len(errors) != int(done.group(1)):
        raise DrcError(f"Magic's DRC of {mag.stem} listed {done.group(1)} rules and {len(errors)} were read")
    return errors
