from hespeak import datasheet

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_datasheet_names_its_run(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE + "| lowest S21 | at least 10 | 6 | dB | tt | 6 | 7 | missed |\n")
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(table), "signoff sim signoff/lna.toml rf --schematic", str(output)]) == 0
    text = output.read_text()
    assert "Run: `signoff sim signoff/lna.toml rf --schematic`" in text
    assert "| lowest S21 | at least 10 |" in text


def test_missing_or_garbled_table_fails(tmp_path, capsys):
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(tmp_path / "absent.md"), "run", str(output)]) == 1
    (tmp_path / "table.md").write_text("row,where,value\n")
    assert datasheet.main([str(tmp_path / "table.md"), "run", str(output)]) == 1
    assert not output.exists()
