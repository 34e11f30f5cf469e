import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("doc", "views", "studies")
MACHINE_PATH = re.compile(r"(?<![\w.])(/tmp/|/var/tmp/|/work/|/home/\w|/root/|~/)")


def machine_paths(text):
    """Line numbers and lines that name a temporary folder or a home folder."""
    return [(number, line) for number, line in enumerate(text.splitlines(), 1) if MACHINE_PATH.search(line)]


@pytest.mark.parametrize("line, found", [
    ("run in /tmp/ci17/build", True),
    ("(folder `/home/user/keigm`)", True),
    ("see ~/keigm/build", True),
    ("/root/keigm", True),
    ("--out /work/runs/cross1", True),
    ("in /var/tmp/signoff-x/so1", True),
    ("build/tmp/x and tmp/ files", False),
    ("a tmp folder, /tmpfs", False),
    ("the run of 2026-12-22 from 21:25 UTC", False),
])
def test_machine_path_is_found_just_where_it_is(line, found):
    assert bool(machine_paths(line)) == found


def test_no_committed_note_view_or_study_names_a_machine_path():
    listed = subprocess.run(["git", "ls-files", "-z", "--", *FOLDERS], cwd=ROOT, capture_output=True, check=True)
    files = [name for name in listed.stdout.decode().split("\0") if name]
    assert files, "git lists no file under doc, views or studies"
    hits = []
    for name in files:
        path = ROOT / name
        if not path.is_file():
            continue
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            continue
        hits += [f"{name}:{number}: {line.strip()[:120]}" for number, line in machine_paths(text)]
    assert not hits, "a committed file names a machine path; name the run by its command, commit and time:\n" + \
        "\n".join(hits)
