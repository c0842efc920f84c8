import pytest

from hespeak.sim import Job, SimError, columns, figures, run, run_all

DIVIDER = """divider
V1 A 0 dc 1
R1 A B 1k
R2 B 0 3k
.control
set num_threads=1
op
let vb = v(B)
print vb
wrdata out.txt v(B)
.endc
.end
"""


# log figures
def test_figures_reads_named_values():
    log = "Doing analysis\nidd = 2.5e-03\nvds1 = 4.1e-01\n"

    assert figures(log, ["idd", "vds1"]) == {"idd": 2.5e-3, "vds1": 0.41}


def test_figures_takes_the_first_of_repeated_names():
    assert figures("x = 1\nx = 2\n", ["x"]) == {"x": 1.0}


@pytest.mark.parametrize("log, message", [
    ("idd = 2.5e-03\n", "no value printed for vds1"),
    ("idd = 2.5e-03\nvds1 = nan\n", "not finite"),
    ("idd = 2.5e-03\nvds1 = v(D1)\n", "not a number"),
])
def test_figures_refuses_missing_or_garbled(log, message):
    with pytest.raises(SimError, match=message):
        figures(log, ["idd", "vds1"])


# result files
def test_columns_reads_a_table(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("1 2 3\n4 5 6\n")

    assert columns(path, 3).shape == (2, 3)


@pytest.mark.parametrize("text, message", [
    (None, "no such result file"),
    ("", "expected 3 columns"),
    ("1 2\n3 4\n", "expected 3 columns"),
    ("1 2 x\n", "cannot read"),
    ("1 2 nan\n", "not finite"),
])
def test_columns_refuses_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "sp.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimError, match=message):
        columns(path, 3)


# ngspice runs
def test_run_returns_the_log_and_files(tmp_path):
    log = run(Job("divider", DIVIDER, tmp_path / "divider"))

    assert figures(log, ["vb"])["vb"] == pytest.approx(0.75)
    assert columns(tmp_path / "divider" / "out.txt", 2)[0, 1] == pytest.approx(0.75)
    assert (tmp_path / "divider" / ".spiceinit").is_file()


def test_a_deck_error_fails(tmp_path):
    broken = DIVIDER.replace("R2 B 0 3k", "R2 B 0 nosuchmodel w=1")

    with pytest.raises(SimError, match="deck.cir"):
        run(Job("broken", broken, tmp_path / "broken"))


def test_a_failed_analysis_fails(tmp_path):
    broken = DIVIDER.replace("let vb = v(B)", "let vb = v(NOSUCHNODE)")

    with pytest.raises(SimError):
        run(Job("broken", broken, tmp_path / "broken"))


@pytest.mark.parametrize("words", ["Warning: singular matrix", "doAnalyses: TRAN:  Timestep too small"])
def test_solver_trouble_fails(tmp_path, words):
    troubled = DIVIDER.replace("op\n", f"op\necho {words}\n")

    with pytest.raises(SimError, match="reported"):
        run(Job("troubled", troubled, tmp_path / "troubled"))


def test_a_time_out_fails(tmp_path):
    slow = DIVIDER.replace("op\n", "op\nshell sleep 5\n")

    with pytest.raises(SimError, match="ran past"):
        run(Job("slow", slow, tmp_path / "slow", timeout=1))


def test_run_all_keeps_job_order(tmp_path):
    jobs = [
        Job(f"divider{ratio}", DIVIDER.replace("R2 B 0 3k", f"R2 B 0 {ratio}k"), tmp_path / f"run{ratio}")
        for ratio in (1, 3, 9)
    ]
    logs = run_all(jobs, workers=3)

    assert [figures(log, ["vb"])["vb"] for log in logs] == pytest.approx([0.5, 0.75, 0.9])


NOISY = """seeded source
V1 A 0 dc 0 trrandom(2 1n 0 1)
R1 A 0 1k
.control
set num_threads=1
tran 1n 20n
let last = v(A)[10]
print last
.endc
.end
"""


def test_a_run_repeats_with_its_seed(tmp_path):
    first = figures(run(Job("a", NOISY, tmp_path / "a")), ["last"])
    again = figures(run(Job("b", NOISY, tmp_path / "b")), ["last"])
    other = figures(run(Job("c", NOISY, tmp_path / "c", seed=7)), ["last"])
    assert first == again
    assert first != other
