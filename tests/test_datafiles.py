import pytest

from myskyclassdcells.datafiles import read_json, read_toml


class Refused(ValueError):
    pass


def test_a_table_and_a_record_are_read(tmp_path):
    (tmp_path / "a.toml").write_text("[[cell]]\nname = \"x\"\n")
    (tmp_path / "a.json").write_text("{\"cell\": \"x\"}")
    assert read_toml(tmp_path / "a.toml", Refused) == {"cell": [{"name": "x"}]}
    assert read_json(tmp_path / "a.json", Refused) == {"cell": "x"}


@pytest.mark.parametrize("reader", [read_toml, read_json])
def test_a_missing_file_names_itself(tmp_path, reader):
    with pytest.raises(Refused, match=r"cannot read the limits file .*missing"):
        reader(tmp_path / "missing", Refused, "the limits file")


@pytest.mark.parametrize("reader, kind, text", [(read_toml, "TOML", "[[cell]\n"), (read_json, "JSON", "{\"cell\": ")])
def test_a_garbled_file_names_itself_and_its_kind(tmp_path, reader, kind, text):
    path = tmp_path / "garbled"
    path.write_text(text)
    with pytest.raises(Refused, match=rf"^{path} is not valid {kind}"):
        reader(path, Refused)


def test_a_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "binary"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(Refused, match="cannot read"):
        read_toml(path, Refused)
