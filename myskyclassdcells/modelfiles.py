import re
from pathlib import Path

from .spicetext import SpiceTextError, assignments, cards as spice_cards, spice_number
from .tech import KIT, pdk_root

FILE_NAMES = {"typ": "typical", "high": "high", "low": "low"}


class ModelError(ValueError):
    pass


def kit_folder(kit=None):
    if kit is not None:
        return Path(kit)
    try:
        return pdk_root() / KIT
    except EnvironmentError as error:
        raise ModelError(str(error)) from error


def model_path(kit, *parts):
    return kit_folder(kit).joinpath(*parts)


def cards(path):
    try:
        return spice_cards(path, "model file")
    except SpiceTextError as error:
        raise ModelError(str(error)) from error


def parameters(path):
    found = {}
    for text in cards(path):
        if text.lower().startswith(".param"):
            found.update(assignments(text[len(".param"):]))
    return found


def card(path, first_words):
    """The one card whose first words are the given ones, case ignored."""
    words = first_words.lower().split()
    found = [text for text in cards(path) if text.lower().split()[:len(words)] == words]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} cards begin with {first_words!r}, not one")
    return assignments(found[0])


def value(table, name, path, params_path=None):
    """A number from a card, or from the .param of params_path that its value names alone."""
    if name not in table:
        raise ModelError(f"{path}: no parameter {name}")
    text = table[name].strip("{}'\" ")
    if params_path is not None and re.fullmatch(r"[a-z_]\w*", text.lower()):
        return value(parameters(params_path), text.lower(), params_path)
    try:
        return spice_number(text, f"{path}: {name}")
    except SpiceTextError as error:
        raise ModelError(str(error)) from error


def expression(table, name, path):
    if name not in table:
        raise ModelError(f"{path}: no parameter {name}")
    return re.sub(r"[\s{}'\"]", "", table[name]).lower()


def require(text, part, path, what):
    if part not in text:
        raise ModelError(f"{path}: {what} is no longer computed as {part}")


def corner_files(res, cap, kit=None):
    try:
        name = f"res_{FILE_NAMES[res]}__cap_{FILE_NAMES[cap]}"
    except KeyError as error:
        raise ModelError(f"res and cap are each typ, high or low, not {error}") from error
    folder = model_path(kit, "libs.tech", "ngspice", "r+c")
    return folder / f"{name}.spice", folder / f"{name}__lin.spice"


def rc_model_file(kit=None):
    return model_path(kit, "libs.tech", "ngspice", "sky130_fd_pr__model__r+c.model.spice")


def device_file(device, kit=None):
    return model_path(kit, "libs.ref", "sky130_fd_pr", "spice", f"sky130_fd_pr__{device}.model.spice")
