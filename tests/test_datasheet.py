from hespeak import datasheet

HEAD = datasheet.TABLE_HEAD + "\n|---|---|---|---|---|---|---|---|\n"


def test_datasheet_names_its_runs_and_joins_their_rows(tmp_path):
    first, second = tmp_path / "rf.md", tmp_path / "ip3.md"
    first.write_text(HEAD + "| lowest S21 | at least 10 | 6 | dB | tt | 6 | 7 | missed |\n")
    second.write_text(HEAD + "| two-tone input IP3 | at least -10 | -3 | dBm | tt | -3 | -2 | met |\n")
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(output), "signoff sim rf", str(first), "signoff sim ip3", str(second)]) == 0
    text = output.read_text()
    assert "Run: `signoff sim rf`." in text and "Run: `signoff sim ip3`." in text
    assert text.index("| lowest S21 |") < text.index("| two-tone input IP3 |")
    assert text.count(datasheet.TABLE_HEAD) == 1


def test_missing_or_garbled_table_fails(tmp_path, capsys):
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(output), "run", str(tmp_path / "absent.md")]) == 1
    (tmp_path / "table.md").write_text("row,where,value\n")
    assert datasheet.main([str(output), "run", str(tmp_path / "table.md")]) == 1
    (tmp_path / "empty.md").write_text(HEAD)
    assert datasheet.main([str(output), "run", str(tmp_path / "empty.md")]) == 1
    assert not output.exists()
