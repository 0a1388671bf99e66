"""The project's files name no issue, work session or who read the work, cite no reference by its file name or
number, name no process that is not on this machine, hold no test limit in seconds, and .gitignore
hides generated results; each rule is shown to fire on a planted line and to pass its twin."""
import pytest

from obpcell.checks import wording


def test_project_files_keep_the_wording_rules():
    assert wording.project_problems() == []


# planted lines, built from parts so that this file keeps the rules itself
PLANTED = [
    ("docs/x.md", "as asked in iss" + "ue 12", "names an issue"),
    ("README.md", "measured in this sess" + "ion", "names a work session"),
    ("obpcell/x.py", "# after the revi" + "ew", "names who read the work"),
    ("obpcell/x.py", "see 000_75c3545" + "eebc37e79.txt Sec. III", "cites a reference by its number"),
    ("obpcell/x.py", "the published 4" + "5 nm figures", "names a process or kit not on this machine"),
    ("tests/test_x.py", "subprocess.run(cmd, time" + "out=60)", "holds a test limit in seconds"),
]


@pytest.mark.parametrize("name, line, what", PLANTED)
def test_a_planted_line_is_named_with_file_and_line(name, line, what):
    problems = wording.text_problems(name, "first line\n" + line + "\n")
    assert len(problems) == 1 and problems[0].startswith(f"{name}:2: {what}"), problems


@pytest.mark.parametrize("name, line", [
    ("obpcell/x.py", "one ngspice session per arc"),                    # a simulator run, not a work session
    ("docs/x.md", "the single-rail CCAL paper, Sec. III, Eq. 4"),
    ("obpcell/x.py", "time" + "out_s=3600 guards a hung tool"),           # outside tests/
])
def test_the_twin_lines_pass(name, line):
    assert wording.text_problems(name, line + "\n") == []


def test_a_reference_file_name_is_named():
    refs = wording.reference_file_names()
    assert refs, "../shared/references beside the checkout holds the reference texts"
    assert wording.text_problems("docs/x.md", f"from {refs[0]}, Table II\n", refs)


def test_gitignore_hides_the_generated_results():
    assert wording.ignore_problems() == []
