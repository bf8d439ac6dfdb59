# ============================================================================
# test_ngspice.py -- ngspice failure checks on small decks
# ============================================================================
import pytest

from refdrive import corners

CONVERGING = """* diode in forward bias
V1 supply 0 1
R1 supply anode 1k
D1 anode 0 diode
.model diode d is=1e-14
.tran 1n 10n
.print tran v(anode)
.end
"""

# Newton steps from one side of the square-root root to the other and back, and
# gmin stepping fails as well. Source stepping is turned off because ngspice
# finds this root by it.
FALLBACK = """* root that Newton steps across
.option srcsteps=0
B1 drive 0 V = v(x) - sgn(v(x) - 1) * sqrt(abs(v(x) - 1))
R1 drive x 1
C1 x 0 1n
.tran 1n 10n
.print tran v(x)
.end
"""


def run(folder, name, text):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return corners.ngspice(deck, folder)


def test_converging_deck_passes(tmp_path):
    log = run(tmp_path, "converging", CONVERGING)
    assert "Transient Analysis" in log
    assert "transient op" not in log.lower()


def test_transient_operating_point_fails(tmp_path):
    with pytest.raises(RuntimeError, match="fell back to a transient operating point"):
        run(tmp_path, "fallback", FALLBACK)
    assert "Transient op started" in (tmp_path / "fallback.log").read_text()
