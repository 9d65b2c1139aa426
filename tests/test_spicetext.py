import pytest

from myskyclassdcells.spicetext import (SpiceTextError, assignments, cards, logical_lines, numbered_lines, read_text,
                                        spice_number)


# continuation
def test_continuation_lines_are_joined():
    text = "R1 a b\n+ 1k\n+tc1=1e-3\nC1 a 0 1p\n"
    assert logical_lines(text) == ["R1 a b 1k tc1=1e-3", "C1 a 0 1p"]


def test_continuation_across_comments_and_blank_lines():
    text = ".model rbody r\n* a comment between\n\n  + tc1 = 1e-3\n"
    assert logical_lines(text) == [".model rbody r tc1 = 1e-3"]


def test_joined_line_keeps_the_number_of_its_first_line():
    text = "* title\nX1 a b\n+ cell\nC1 a 0 1f\n"
    assert numbered_lines(text) == [(2, "X1 a b cell"), (4, "C1 a 0 1f")]


def test_continuation_with_nothing_to_continue_fails():
    with pytest.raises(SpiceTextError, match="deck.sp:2: a continuation line with nothing to continue"):
        logical_lines("* comment\n+ 1k\n", "deck.sp")


# comments
def test_comment_lines_and_inline_comments_are_dropped():
    text = "* whole line\n  * indented\nR1 a b 1k ; inline\n;only a comment\n"
    assert logical_lines(text) == ["R1 a b 1k"]


def test_inline_comment_on_a_continuation():
    assert logical_lines(".param a=1 ; first\n+ b=2 ; second\n") == [".param a=1 b=2"]


# assignments
def test_assignments_keep_braces_and_quotes_and_lower_the_names():
    found = assignments(".param RSH = {rsheet*(1+var)} tnom='27' W=2.85")
    assert found == {"rsh": "{rsheet*(1+var)}", "tnom": "'27'", "w": "2.85"}


# unit suffixes
@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("2p", 2e-12), ("2n", 2e-9), ("2u", 2e-6), ("2m", 2e-3), ("2k", 2e3), ("2meg", 2e6),
    ("2g", 2e9), ("2t", 2e12), ("2mil", 50.8e-6), ("2", 2.0),
    ("2F", 2e-15), ("2MEG", 2e6), ("2Meg", 2e6), ("2K", 2e3), ("2M", 2e-3),
    ("-1.5e-3k", -1.5), (".5u", 0.5e-6), ("+3.", 3.0), ("1E3", 1e3),
])
def test_unit_suffixes(text, value):
    assert spice_number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [("10fF", 10e-15), ("1.2um", 1.2e-6), ("3megohm", 3e6), ("5ohm", 5.0),
                                         ("1mF", 1e-3)])
def test_trailing_unit_letters_as_ngspice_reads_them(text, value):
    assert spice_number(text, "here", trailing_letters=True) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["10fF", "1.778e-15x", "4.233e-7e"])
def test_trailing_letters_fail_where_not_accepted(text):
    with pytest.raises(SpiceTextError, match="not a number"):
        spice_number(text, "here")


# garbled and missing input
@pytest.mark.parametrize("text", ["-O.125", "1.2.3u", "", "e5", "u", "1 k", "{w}", "1e+"])
def test_garbled_number_fails_naming_where(text):
    for trailing in (False, True):
        with pytest.raises(SpiceTextError, match=r"model\.spice: tc1: .* is not a number"):
            spice_number(text, "model.spice: tc1", trailing_letters=trailing)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceTextError, match="cannot read the model file .*nokit"):
        cards(tmp_path / "nokit" / "models.spice", "model file")
    with pytest.raises(SpiceTextError, match="cannot read the SPICE file"):
        read_text(tmp_path / "absent.spice")


def test_cards_of_a_file(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text("* models\n.param a = 1\n+ b = 2u ; inline\n.model r1 r tc1=1e-3\n")
    assert cards(path) == [".param a = 1 b = 2u", ".model r1 r tc1=1e-3"]


# every reader of the library
DEVICE = "X1 A B A B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"


def readers():
    """Each reader of SPICE text, the error it raises, and what it reads from the netlist of test_every_reader."""
    from myskyclassdcells import blocksym, modelfiles, netlist
    from myskyclassdcells.checks import geometry_bench, resistor_bodies, symmetry
    from myskyclassdcells.checks.layout import LayoutCheckError
    return {
        "netlist": (lambda path: netlist.subcircuits(path.read_text(), path), netlist.NetlistError,
                    ({"top"}, {"sky130_fd_pr__nfet_g5v0d10v5"})),
        "blocksym": (lambda path: blocksym.block_ports(path, "top"), SpiceTextError, ["A", "B"]),
        "symmetry": (symmetry.element_lines, LayoutCheckError, [(3, DEVICE.split())]),
        "resistors": (lambda path: resistor_bodies.read_subcircuit(path, "top"), LayoutCheckError, (["A", "B"], [])),
        "geometry": (geometry_bench.netlist_devices, LayoutCheckError, {"n": [1, 1.0], "p": [0, 0.0]}),
        "modelfiles": (modelfiles.cards, modelfiles.ModelError, [".subckt top A B", DEVICE, ".ends"]),
    }


@pytest.mark.parametrize("reader", readers())
def test_every_reader_joins_continuations(tmp_path, reader):
    read, _, expected = readers()[reader]
    path = tmp_path / "top.spice"
    path.write_text(".subckt top A B\n* the device\nX1 A B A B\n+ sky130_fd_pr__nfet_g5v0d10v5\n"
                    "+ w=1 l=0.5 ; width\n.ends\n")
    assert read(path) == expected


@pytest.mark.parametrize("reader", readers())
def test_every_reader_refuses_a_continuation_with_nothing_to_continue(tmp_path, reader):
    read, error, _ = readers()[reader]
    path = tmp_path / "top.spice"
    path.write_text("+ w=1\n.subckt top A B\n.ends\n")
    with pytest.raises(error, match="nothing to continue"):
        read(path)


@pytest.mark.parametrize("reader", readers())
def test_every_reader_refuses_a_missing_file(tmp_path, reader):
    read, error, _ = readers()[reader]
    with pytest.raises((error, OSError)):
        read(tmp_path / "absent.spice")
