import io
from pathlib import Path

import pytest

from keigm import spice

DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
echo tap = $&v(b)
echo supply = $&i(v1)
dc v1 0 2 1
write divider.raw
.endc
.end
"""


def deck(*lines):
    return "\n".join(["* test deck", "v1 a 0 dc 1", "r1 a 0 1k", *lines, ".end"]) + "\n"


def numbered(number, control="op"):
    return deck(".control", control, f"echo number = {number}", ".endc")


@pytest.fixture
def divider(tmp_path):
    return spice.run(DIVIDER, tmp_path / "divider")


# figures of the log

def test_good_deck_gives_its_figures(divider):
    figures = divider.figures(["tap", "supply"])
    assert figures["tap"] == pytest.approx(0.75, rel=1e-6)
    assert figures["supply"] == pytest.approx(-0.25e-3, rel=1e-6)


def test_missing_figure_is_refused(divider):
    with pytest.raises(spice.SpiceError, match="no figure 'missing'"):
        divider.figures(["missing"])


def test_unreadable_figure_is_refused(tmp_path):
    run = spice.run(deck(".control", "op", "echo gain = abc", ".endc"), tmp_path)
    with pytest.raises(spice.SpiceError, match="unreadable figure line 'gain = abc'"):
        run.figures()


# errors of a run

@pytest.mark.parametrize("line, first_error", [
    ("x1 a 0 nosuch", "Error: unknown subckt: x1 a 0 nosuch"),
    (".include missing.lib", "Error: Could not find include file missing.lib"),
])
def test_ngspice_error_names_deck_and_first_error_line(tmp_path, line, first_error):
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(deck(line, ".control", "op", ".endc"), tmp_path)
    assert str(caught.value) == f"{tmp_path / 'deck.sp'}: {first_error}"


def test_non_zero_exit_without_error_line_is_refused():
    with pytest.raises(spice.SpiceError, match="exited with 1 and printed no error line"):
        spice.check(Path("deck.sp"), "Circuit: * test deck\nall done\n", 1)


# raw files

def test_raw_of_a_divider_holds_the_hand_values(divider):
    raw = divider.raw("divider.raw")
    assert raw.names == ["v(v-sweep)", "v(a)", "v(b)", "i(v1)"]
    # 3k of 4k, and 1 V across 4k
    assert raw["v(b)"] == pytest.approx([0.0, 0.75, 1.5], abs=1e-12)
    assert raw["i(v1)"] == pytest.approx([0.0, -0.25e-3, -0.5e-3], abs=1e-15)
    with pytest.raises(spice.SpiceError, match="no vector 'v\\(c\\)'"):
        raw["v(c)"]


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.read_raw(tmp_path / "none.raw")


def test_raw_without_binary_marker_is_refused(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: * test deck\nNo. Variables: 1\nNo. Points: 1\nValues:\n 0 1.0\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.read_raw(path)


def test_garbled_raw_header_is_refused(divider, tmp_path):
    blob = (divider.folder / "divider.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob.replace(b"No. Variables: 4", b"No. Variables: four"))
    with pytest.raises(spice.SpiceError, match="garbled raw header"):
        spice.read_raw(path)


def test_truncated_raw_is_refused(divider, tmp_path):
    blob = (divider.folder / "divider.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(blob[:-8])
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.read_raw(path)


# batches

def test_batch_returns_values_in_job_order(tmp_path):
    # the first job is the longest, so the others finish before it
    jobs = [("job0", numbered(0, "tran 1n 100u"))] + [(f"job{k}", numbered(k)) for k in range(1, 4)]
    batch = spice.Batch(tmp_path, workers=2, stream=io.StringIO())
    values = batch.map(jobs, lambda run: (run.deck.stem, run.figures(["number"])["number"]))
    assert values == [(f"job{k}", float(k)) for k in range(4)]


def test_batch_refuses_more_runs_than_its_limit(tmp_path):
    batch = spice.Batch(tmp_path, workers=1, max_runs=2, stream=io.StringIO())
    with pytest.raises(spice.SpiceError, match="3 runs asked for, the limit is 2"):
        batch.map([(f"job{k}", numbered(k)) for k in range(3)])
    assert not any(tmp_path.iterdir())


def test_batch_raises_when_one_job_fails(tmp_path):
    jobs = [("good", numbered(0)), ("bad", deck("x1 a 0 nosuch", ".control", "op", ".endc")), ("late", numbered(2))]
    batch = spice.Batch(tmp_path, workers=2, stream=io.StringIO())
    with pytest.raises(spice.SpiceError, match="bad.sp: Error: unknown subckt"):
        batch.map(jobs)


# progress

def test_progress_counts_and_time_left():
    now = [100.0]
    stream = io.StringIO()
    progress = spice.Progress(4, "char", stream=stream, clock=lambda: now[0])
    now[0] = 104.0
    progress.step()
    now[0] = 110.0
    progress.step()
    # 2 of 4 done after 10 s: 5 s a run, 2 runs left
    assert stream.getvalue().splitlines() == [
        "char: 1/4, 4 s so far, about 12 s left",
        "char: 2/4, 10 s so far, about 10 s left",
    ]


def test_title_with_an_error_word_is_no_error(tmp_path):
    text = DIVIDER.replace("* divider", "* divider: output common-mode error of a bench")
    assert spice.run(text, tmp_path / "title").figures(["tap"])["tap"] == pytest.approx(0.75, rel=1e-6)
