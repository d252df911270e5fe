import pytest

from measure.model_params import BlockError, parse_log

NAMES = ["i_pre_low", "i_pre_high", "v_detect", "t_trip", "t_osc", "t_kick_to_osc"]

LOG = """
Circuit: Start-up of the LO supply from en

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 9126
t_en                =  5.025000e-09
t_swing             =  2.172000e-08
v_stop              =  3.975290e-01
i_pre_low = 0.0190642
i_pre_high = 0.0165112
v_detect = 0.397529
t_trip = 4.8024E-09
t_osc = 1.672E-08
t_kick_to_osc = 1.19176E-08
ramp_current_low = 0.018628
Note: Simulation executed from .control section
"""


def test_known_log_gives_its_values():
    values = parse_log(LOG, NAMES)
    assert list(values) == NAMES
    assert values["i_pre_low"] == pytest.approx(0.0190642)
    assert values["t_trip"] == pytest.approx(4.8024e-9)
    assert values["t_kick_to_osc"] == pytest.approx(1.19176e-8)


def test_missing_value_raises():
    log = LOG.replace("v_detect = 0.397529\n", "")
    with pytest.raises(BlockError, match="v_detect"):
        parse_log(log, NAMES)


@pytest.mark.parametrize("word", ["nan", "NaN", "-INF", "inf"])
def test_value_that_is_not_finite_raises(word):
    log = LOG.replace("t_osc = 1.672E-08", f"t_osc = {word}")
    with pytest.raises(BlockError, match="t_osc"):
        parse_log(log, NAMES)


@pytest.mark.parametrize("line", ["t_osc = ", "t_osc = 1.672E-08 s", "t_osc = 1.6.72E-08", "t_osc = $&t_first"])
def test_garbled_line_raises(line):
    log = LOG.replace("t_osc = 1.672E-08", line)
    with pytest.raises(BlockError, match="t_osc"):
        parse_log(log, NAMES)


def test_two_readings_of_one_name_raise():
    log = LOG + "t_trip = 5.1E-09\n"
    with pytest.raises(BlockError, match="t_trip"):
        parse_log(log, NAMES)


@pytest.mark.parametrize("line", [
    "Error: measure  t_swing  when(WHEN) : out of interval",
    " meas tran t_swing when swing=0.05 rise=1 td=5.025e-09 failed!",
    "error: the tank stopped after its first swing",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node",
])
def test_error_in_log_raises(line):
    with pytest.raises(BlockError):
        parse_log(LOG + line + "\n", NAMES)


def test_root_includes_are_written_out_and_images_copied(tmp_path):
    from measure.model_params import assemble, prepare

    (tmp_path / "inner.inc").write_text('.model logic d_cosim sim_args=["$ROOT/logic.vvp"]\n')
    (tmp_path / "logic.vvp").write_text("image")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include $ROOT/inner.inc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    text = prepare(run, assemble(deck, "/h.spice", "/n.spice", tmp_path))
    assert text.splitlines()[:3] == ["Title", ".include /h.spice", ".include /n.spice"]
    assert 'sim_args=["./cosim0.vvp"]' in text
    assert (run / "cosim0.vvp").read_text() == "image"
    assert "osdi" in (run / ".spiceinit").read_text()
