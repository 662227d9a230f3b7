"""Known-answer decks run through ngspice"""

import re

import pytest

from baltrin import measure, post
from baltrin.measure import MeasurementError
from conftest import CASES, ROOT


@pytest.mark.parametrize("celsius, expected_db", [(-40, 2.56), (27, 3.09), (85, 3.49)])
def test_noise_figure_of_a_pad_follows_its_temperature(ngspice, celsius, expected_db):
    deck = (CASES / "noise_pad.sp").read_text().replace("TEMPERATURE", str(celsius))
    result = ngspice(deck)
    assert result.returncode == 0, result.stderr
    columns = measure.read_columns(ngspice.folder / "noise.txt")
    value = measure.noise_figure_db(columns["frequency"], columns["inoise_spectrum"], 3.1e9, 4.8e9)
    print(f"pad at {celsius} C reads {value:.3f} dB")
    assert value == pytest.approx(expected_db, abs=0.02)


def kick_deck(quality):
    text = (CASES / "kick_rlc.sp").read_text()
    return text.replace("KICK_OPTIONS", str(ROOT / "benches" / "kick_options.spice")).replace("QUALITY", str(quality))


def test_kick_of_an_rlc_with_q_50_passes_undamped(ngspice):
    result = ngspice(kick_deck(50))
    assert result.returncode == 0, result.stderr
    columns = measure.read_columns(ngspice.folder / "kick.txt")
    residual = measure.kick_residual(columns["time"], columns["v(out)"], post.KICK_TIME)
    analytic = -20 * 0.4342944819 * 3.14159265 * 5.5e9 * 30e-9 / 50
    print(f"Q 50 reads {residual:.1f} dB against {analytic:.1f} dB")
    assert residual < -40
    assert residual == pytest.approx(analytic, abs=3)


def test_kick_of_an_rlc_with_q_minus_200_fails(ngspice):
    result = ngspice(kick_deck(-200))
    assert result.returncode == 0, result.stderr
    columns = measure.read_columns(ngspice.folder / "kick.txt")
    with pytest.raises(MeasurementError):
        measure.kick_residual(columns["time"], columns["v(out)"], post.KICK_TIME)


TRIM_DECK = """* Trim procedure on a stand-in whose response is lowest at code BEST
.include {procedure}
.param trimcode=0
.param trim2={{floor(trimcode/4)}}
.param trim1={{floor(trimcode/2)-2*floor(trimcode/4)}}
.param trim0={{trimcode-2*floor(trimcode/2)}}
Vin in 0 dc 0 ac 1
Vtrim2 t2 0 {{1.2*trim2}}
Vtrim1 t1 0 {{1.2*trim1}}
Vtrim0 t0 0 {{1.2*trim0}}
Bresponse out 0 V = v(in)*(SECOND + abs(v(t2)*4 + v(t1)*2 + v(t0) - 1.2*BEST))
Rload out 0 1k
.end
"""


@pytest.mark.parametrize("best, second", [(2, 0.1), (6, 0.1), (5, 0.3)])
def test_trim_procedure_keeps_the_lowest_code(ngspice, best, second):
    deck = TRIM_DECK.format(procedure=ROOT / "benches" / "trim_procedure.spice")
    result = ngspice(deck.replace("BEST", str(best)).replace("SECOND", str(second)))
    assert result.returncode == 0, result.stderr
    found = re.search(r"trim_code = (\d+)", result.stdout)
    assert found, result.stdout
    assert int(found.group(1)) == best


def signoff_init_lines():
    text = (ROOT / "signoff" / "baltrin.toml").read_text()
    block = re.search(r"init = \[(.*?)\]", text, re.S)
    assert block, "signoff/baltrin.toml has no [spice] init"
    return re.findall(r'"([^"]+)"', block.group(1))


NO_OPERATING_POINT = """* A node with no DC solution: a 1 A source that switches off above 0.5 V into 1 ohm
Bsource 0 node I = v(node) < 0.5 ? 1 : 0
Rload node 0 1
Cload node 0 1p
.control
op
print v(node)
.endc
.end
"""


def test_a_deck_with_no_operating_point_fails_under_the_bench_init(ngspice):
    init = signoff_init_lines()
    assert any(line.startswith("optran") for line in init)
    (ngspice.folder / ".spiceinit").write_text("\n".join(init) + "\n")
    result = ngspice(NO_OPERATING_POINT)
    output = result.stdout + result.stderr
    print(output[-400:])
    assert "v(node) =" not in output
    assert re.search(r"(?i)error|fail|singular|too small|no convergence", output)
