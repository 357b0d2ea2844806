import pytest

from anntrim import spice



def test_figure_reads_echo_and_meas_lines():
    text = "noise\noffset_mv = -1.25\nvout                =  1.500000e+00 from=  2.3e-05\n"
    assert spice.figure(text, "offset_mv") == -1.25
    assert spice.figure(text, "vout") == 1.5


@pytest.mark.parametrize("text", [
    "",
    "offset = 1.0\n",
    "offset_mv = nan\n",
    "offset_mv = 1.0.2\n",
    "offset_mv = \n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
])
def test_figure_refuses_missing_garbled_or_repeated(text):
    with pytest.raises(spice.SimulationError):
        spice.figure(text, "offset_mv")


def test_figures_keeps_order():
    found = spice.figures("a = 1\nb = x\na = 2e-3\n")
    assert found == {"a": [1.0, 0.002]}


def test_failure_lines():
    assert spice.failure("ok\nError: unknown subckt\n") == "Error: unknown subckt"
    assert spice.failure("doAnalyses: TRAN:  Timestep too small\n")
    assert spice.failure("Note: No compatibility mode selected!\nfine\n") is None
    assert spice.failure("This VVP simulation has already run and can not be reused\n")
    assert spice.failure("Warning: mismatched XSPICE/co-simulator input counts: 9/0.\n")


def test_singular_matrix_counts_unless_stepping_recovers():
    singular = "Warning: singular matrix:  check node x.m4\n"
    assert spice.failure(singular + "Note: Starting dynamic gmin stepping\n")
    assert spice.failure(singular) == singular.strip()
    recovered = singular + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.failure(recovered) is None
    # A recovery before the warning does not cover it.
    assert spice.failure("Note: Dynamic gmin stepping completed\n" + singular)


def test_failed_stepping_counts_unless_a_later_method_completes():
    steps = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
             "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
             "Warning: source stepping failed\n")
    assert spice.failure(steps) == "Warning: Dynamic gmin stepping failed"
    assert spice.failure(steps + "Note: Transient op started\n"
                         "Note: Transient op finished successfully\n") is None
    assert spice.failure(steps + "Note: Transient op started\nWarning: Transient op failed\n")
    # A success in the next analysis does not cover a failure in this one.
    later = ("Doing analysis at TEMP = 27.000000\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\n")
    assert spice.failure(steps + later) == "Warning: Dynamic gmin stepping failed"


def test_session_reads_a_known_divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\n.param top=1k\nv1 a 0 3.3\nr1 a b {top}\nr2 b 0 2k\n.end\n")
    with spice.Session(deck, cwd=tmp_path) as session:
        text = session.run("op", "let b_mv = 1000*v(b)", 'echo "b_mv = $&b_mv"')
        assert spice.figure(text, "b_mv") == pytest.approx(2200.0, rel=1e-6)
        session.run("alterparam top=2k", "reset")
        text = session.run("op", "let b_mv = 1000*v(b)", 'echo "b_mv = $&b_mv"')
        assert spice.figure(text, "b_mv") == pytest.approx(1650.0, rel=1e-6)


def test_session_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.end\n")
    with pytest.raises(spice.SimulationError):
        with spice.Session(deck, cwd=tmp_path) as session:
            session.run("op", "print v(a)")


def test_session_fails_on_a_missing_vector(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    with spice.Session(deck, cwd=tmp_path) as session:
        with pytest.raises(spice.SimulationError):
            session.run("op", "let x = v(nowhere)", 'echo "x = $&x"')


def test_session_fails_on_a_netlist_question(tmp_path):
    deck = tmp_path / "question.sp"
    deck.write_text("question\n.param a=1\nv1 x 0 {a*sgn}\nr1 x 0 1k\n.end\n")
    with pytest.raises(spice.SimulationError):
        with spice.Session(deck, cwd=tmp_path) as session:
            session.run("op", "print v(x)")
