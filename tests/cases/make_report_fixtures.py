#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import test_size_candidates as cases  # noqa: E402


def main():
    for case, (name, trials, values) in sorted(cases.REPORT_CASES.items()):
        with tempfile.TemporaryDirectory() as folder, pytest.MonkeyPatch.context() as monkeypatch:
            root = cases.make_fake_root(Path(folder), monkeypatch)
            monkeypatch.chdir(root)
            text = cases.small_run(root, name, trials, values, monkeypatch, Path(folder))
        fixture = Path(__file__).parent / f"size_report_{case}.md"
        fixture.write_text(text)
        print(f"wrote {fixture.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
