"""ngspice runner tests"""

import math

import pytest

from drat import ngspice
from drat.ngspice import RunError, parse, run, workers, write_run

GOOD_LOG = """\
Circuit: * rc step delay
  Measurements for Transient Analysis
delay               =  6.931423e-10 targ=  1.693642e-09 trig=  1.000500e-09
swing               =  -1.25 from=  0.000000e+00 to=  6.000000e-09
ngspice-45 done
"""

RESISTANCE = 1e3
CAPACITANCE = 1e-12

RC_DECK = """\
* RC step delay
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out {resistor}
C1 out 0 1p
.measure tran delay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL={target} RISE=1
.control
set num_threads=1
run
quit
.endc
.tran 1p 6n
.end
"""


def deck(resistor="1k", target="0.5"):
    return RC_DECK.format(resistor=resistor, target=target)


# Log parsing

def test_parse_good_log():
    values = parse(GOOD_LOG, ["delay", "swing"], "run_a")
    print("parsed", values)
    assert values == {"delay": 6.931423e-10, "swing": -1.25}


def test_parse_returns_only_expected():
    assert parse(GOOD_LOG, ["swing"], "run_a") == {"swing": -1.25}


@pytest.mark.parametrize("line, words", [
    (" .measure tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!", "failed, first delay"),
    ("Error: unknown subckt: x1 in out nosuch", "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-19: trouble with node out",
     "Timestep too small"),
    ("Error on line 4 : r1 in out", "Error on line"),
])
def test_parse_failures_name_folder(line, words):
    text = GOOD_LOG.replace("ngspice-45 done", line)
    with pytest.raises(RunError, match="run_b") as raised:
        parse(text, ["delay"], "run_b")
    print("raised", raised.value)
    assert words in str(raised.value)


def test_parse_measure_error_line_alone_is_no_error():
    text = GOOD_LOG.replace("ngspice-45 done", "Error: measure  never  trig(TARG) : out of interval")
    assert parse(text, ["delay"], "run_c")["delay"] == 6.931423e-10


def test_parse_missing_measure():
    with pytest.raises(RunError, match=r"run_d: 1 measures missing, first never"):
        parse(GOOD_LOG, ["delay", "never"], "run_d")


@pytest.mark.parametrize("value", ["1.2.3e-9", "6.9e-10x", "nan", "-", "e-9", ""])
def test_parse_garbled_value_is_no_value(value):
    text = GOOD_LOG.replace("6.931423e-10", value)
    with pytest.raises(RunError, match="run_e: 1 measures missing, first delay"):
        parse(text, ["delay"], "run_e")


def test_parse_empty_log():
    with pytest.raises(RunError, match="run_f"):
        parse("", ["delay"], "run_f")


# Run folders

def test_write_run_replaces_folder(tmp_path):
    folder = tmp_path / "run"
    write_run(folder, "* first\n")
    (folder / "run.log").write_text("old")
    write_run(folder, "* second\n")
    assert sorted(path.name for path in folder.iterdir()) == ["deck.sp"]
    assert (folder / "deck.sp").read_text() == "* second\n"


# Real runs

@pytest.mark.slow
def test_run_rc_delay(tmp_path):
    folder = write_run(tmp_path / "rc", deck())
    result = run(folder, ["DELAY"])
    expected = RESISTANCE * CAPACITANCE * math.log(2)
    print(f"rc: delay {result.values['delay']:.4e} s, hand {expected:.4e} s, {result.peak_mb:.0f} MB")
    assert result.values["delay"] == pytest.approx(expected, rel=0.01)
    assert result.folder == folder
    assert result.peak_mb > 0
    assert (folder / "run.log").is_file()


@pytest.mark.slow
def test_run_measure_not_found(tmp_path):
    folder = write_run(tmp_path / "unreached", deck(target="2"))
    with pytest.raises(RunError, match="unreached: 1 measures failed, first delay") as raised:
        run(folder, ["delay"])
    print("raised", raised.value)


@pytest.mark.slow
def test_run_syntax_error(tmp_path):
    folder = write_run(tmp_path / "syntax", deck(resistor="1k 5 6 7 ("))
    with pytest.raises(RunError, match="syntax: ngspice exited with 1") as raised:
        run(folder, ["delay"])
    print("raised", raised.value)


def test_run_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    folder = write_run(tmp_path / "nopath", deck())
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        run(folder, ["delay"])


# Worker count

@pytest.fixture
def meminfo(tmp_path, monkeypatch):
    """Point the reader at a file of our own; returns a writer taking MemAvailable in MB."""
    path = tmp_path / "meminfo"
    monkeypatch.setattr(ngspice, "Path", lambda name: path)

    def write(megabytes=None, text=None):
        if text is None:
            text = f"MemTotal:       99999999 kB\nMemAvailable:   {int(megabytes * 1024)} kB\n"
        path.write_text(text)

    return write


def test_workers_limited_by_cores(meminfo):
    meminfo(8000)
    assert workers(100, cores=4) == 4
    assert workers(100, cores=7) == 7


def test_workers_limited_by_memory(meminfo):
    meminfo(1000)
    assert workers(250, cores=16) == 4
    assert workers(251, cores=16) == 3
    assert workers(300, cores=16) == 3


def test_workers_peak_above_free_memory(meminfo):
    meminfo(1000)
    assert workers(1001, cores=16) == 1
    assert workers(50000, cores=16) == 1


@pytest.mark.parametrize("text", [
    "MemTotal:       99999999 kB\n",
    "MemAvailable:   lots kB\n",
    "MemAvailable:\n",
    "MemAvailable:   0 kB\n",
    "",
])
def test_workers_garbled_meminfo(meminfo, text):
    meminfo(text=text)
    with pytest.raises(RunError, match="/proc/meminfo"):
        workers(100, cores=4)


def test_workers_unreadable_meminfo(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "Path", lambda name: tmp_path / "absent")
    with pytest.raises(RunError, match="/proc/meminfo"):
        workers(100, cores=4)


def test_workers_real_meminfo():
    count = workers(1, cores=2)
    print("workers on this machine", count)
    assert count in (1, 2)


def test_result_summary_rounds_time_and_memory():
    from pathlib import Path

    from drat.ngspice import Result
    summary = Result(Path("runs/read0"), {}, 12.34, 151.6).summary()
    assert summary == {"folder": "runs/read0", "seconds": 12.3, "peak_mb": 152}
