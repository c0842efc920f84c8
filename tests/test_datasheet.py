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


def test_sections_keep_their_runs_apart(tmp_path):
    first, second = tmp_path / "kept.md", tmp_path / "removed.md"
    first.write_text(HEAD + "| lowest S21 | at least 10 | 7.6 | dB | slow_hot | 7.6 | 8.9 | missed |\n")
    second.write_text(HEAD + "| lowest S21 | at least 10 | 6.8 | dB | fast_cold | 6.8 | 8.1 | missed |\n")
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(output), "--section", "Oxide kept", "run kept", str(first),
                           "--section", "Oxide removed", "run removed", str(second)]) == 0
    text = output.read_text()
    assert text.count(datasheet.TABLE_HEAD) == 2
    assert text.index("## Oxide kept") < text.index("Run: `run kept`.") < text.index("| 7.6 |")
    assert text.index("## Oxide removed") < text.index("Run: `run removed`.") < text.index("| 6.8 |")
    assert text.index("| 7.6 |") < text.index("## Oxide removed")


def test_section_without_a_run_or_a_run_without_a_table_fails(tmp_path):
    table = tmp_path / "rf.md"
    table.write_text(HEAD + "| lowest S21 | at least 10 | 6 | dB | tt | 6 | 7 | missed |\n")
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(output), "--section", "Empty", "--section", "Full", "run", str(table)]) == 1
    assert datasheet.main([str(output), "run", str(table), "second run"]) == 1
    assert not output.exists()


def test_etched_sizing_gets_its_note_and_a_plain_one_none():
    from pathlib import Path

    cases = Path(__file__).resolve().parent / "cases"
    assert "Etched coils: L3,4 (l34). Every figure" in datasheet.etched_note(cases / "sizing_etched.toml")
    assert datasheet.etched_note(cases / "sizing_good.toml") == ""
