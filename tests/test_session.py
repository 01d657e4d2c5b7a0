"""Tests of the ngspice session that keeps one process for the runs of a search"""

import shutil

import pytest

from glideramp.sim import spice
from glideramp.sim.spice import DeckParts, Session, SpiceError, alter_command

CIRCUIT = ("rc of a session", "r1 in out 1k", "c1 out 0 1p", "r2 bias out 10k")


def parts(rise_ns, bias, stop_ns=5):
    sources = (f"v1 in 0 pwl(0 0 {rise_ns}n 0 {rise_ns + 1}n 1)", f"v2 bias 0 {bias}")
    control = ("set num_threads=1", f"tran 10p {stop_ns}n", "meas tran late find v(out) at=4.5n",
               "meas tran cross when v(out)=0.3 rise=1")
    return DeckParts(CIRCUIT, sources, control)


def batch(folder, deck_parts):
    return spice.run(folder, deck_parts.text(), ["late", "cross"], "set num_threads=1\n")


def test_each_run_equals_a_batch_run_of_its_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    steps = [parts(1.0, 0.0), parts(2.0, 0.0), parts(2.0, 0.2), parts(0.5, -0.1)]
    with Session(tmp_path / "session", "set num_threads=1\n") as session:
        found = [session.run(step, ["late", "cross"]) for step in steps]
    for index, (step, figures) in enumerate(zip(steps, found)):
        again = batch(tmp_path / f"batch{index}", step)
        print(f"step {index}: session {figures}, batch {again}")
        assert figures == again
        assert (tmp_path / "session" / f"run{index + 1}.sp").read_text() == step.text()

    # the sources moved, so the figures must too
    assert len({figures["cross"] for figures in found}) == len(found)
    assert len(list((tmp_path / "session").glob("run_session*.sp"))) == 1


def test_a_new_circuit_starts_a_new_process(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    first = parts(1.0, 0.0)
    other = DeckParts(CIRCUIT[:-1] + ("r2 bias out 20k",), first.sources, first.control)
    pulsed = DeckParts(first.circuit, (first.sources[0], "v2 bias 0 pulse(0 0.1 1n 1n 1n 1n 4n)"), first.control)
    with Session(tmp_path, "set num_threads=1\n") as session:
        values = [session.run(step, ["late"])["late"] for step in (first, other, pulsed, first)]
    print(f"late levels {values}")
    assert len(list(tmp_path.glob("run_session*.sp"))) == 4
    assert values[0] == values[3] and len(set(values[:3])) == 3


def test_a_failing_measurement_fails_the_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    good = parts(1.0, 0.0)
    never = DeckParts(good.circuit, good.sources, good.control[:-1] + ("meas tran cross when v(out)=5 rise=1",))
    with Session(tmp_path, "set num_threads=1\n") as session:
        session.run(good, ["late", "cross"])
        with pytest.raises(SpiceError) as caught:
            session.run(never, ["late", "cross"])
    print("refused:", caught.value)


def test_a_missing_figure_fails_the_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with Session(tmp_path, "set num_threads=1\n") as session:
        with pytest.raises(SpiceError, match="printed no nothing"):
            session.run(parts(1.0, 0.0), ["late", "nothing"])


def test_a_process_that_stops_fails_the_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    good = parts(1.0, 0.0)
    quitting = DeckParts(good.circuit, good.sources, good.control[:2] + ("quit",) + good.control[2:])
    with Session(tmp_path, "set num_threads=1\n") as session:
        with pytest.raises(SpiceError, match="stopped"):
            session.run(quitting, ["late", "cross"])


def test_a_deck_that_does_not_load_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    broken = DeckParts(CIRCUIT + (".include no_such_file.spice",), parts(1.0, 0.0).sources,
                       parts(1.0, 0.0).control)
    with Session(tmp_path, "set num_threads=1\n") as session:
        with pytest.raises(SpiceError) as caught:
            session.run(broken, ["late", "cross"])
    print("refused:", caught.value)


def test_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with Session(tmp_path) as session:
        with pytest.raises(SpiceError, match="could not start"):
            session.run(parts(1.0, 0.0), ["late"])


@pytest.mark.parametrize("line, command", [
    ("vA A 0 1.2", "alter @va[dc] = 1.2"),
    ("vA A 0 dc 0", "alter @va[dc] = 0"),
    ("vpc PC 0 pulse(0 1.2 1e-09 1e-09 1e-09 1e-09 4e-09)", "alter @vpc[pulse] = [ 0 1.2 1e-09 1e-09 1e-09 1e-09 4e-09 ]"),
    ("vA_1 A_1 0 pwl(0 0 1n 0 2n 1.2)", "alter @va_1[pwl] = [ 0 0 1n 0 2n 1.2 ]"),
])
def test_alter_commands(line, command):
    assert alter_command(line) == command


@pytest.mark.parametrize("line", ["r1 a b 1k", "vA A 0", "vA A 0 1.2 ac 1", "vA A 0 sin(0 1 1e9)"])
def test_lines_that_cannot_be_altered(line):
    with pytest.raises(SpiceError):
        print(alter_command(line))


# several decks of one circuit in one batch process

def test_a_series_equals_a_batch_run_of_each_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    steps = [parts(1.0, 0.0), parts(2.0, 0.0), parts(1.0, 0.2), parts(1.0, 0.0)]
    text = spice.series([step.text() for step in steps])
    print(text)
    names = [spice.series_name(name, index) for index in range(len(steps)) for name in ("late", "cross")]
    found = spice.run(tmp_path / "series", text, names, "set num_threads=1\n")
    for index, step in enumerate(steps):
        alone = batch(tmp_path / f"alone{index}", step)
        print(index, alone)
        assert {name: found[spice.series_name(name, index)] for name in alone} == alone

    # each alter follows the deck before it, so the last deck sets v1 and v2 back to the first deck's levels
    blocks = text.split("destroy all")
    assert blocks[1].count("alter ") == 1 and blocks[2].count("alter ") == 2 and blocks[3].count("alter ") == 1


@pytest.mark.parametrize("other, words", [
    (DeckParts(CIRCUIT[:-1] + ("r2 bias out 20k",), parts(2.0, 0.0).sources, parts(2.0, 0.0).control).text(),
     "more than its sources"),
    (DeckParts(CIRCUIT, parts(2.0, 0.0).sources[:1], parts(2.0, 0.0).control).text(), "other sources"),
    (parts(2.0, 0.0).text().replace(".control\n", ""), "no .control"),
])
def test_a_series_of_other_circuits_is_refused(other, words):
    with pytest.raises(SpiceError, match=words):
        spice.series([parts(1.0, 0.0).text(), other])
