import pytest

from model.fit import Printed, inject_parameters, pump_parameters, ring_basics, ring_tables, trim_parameters
from model.loop import ModelError

WINDOW = 125e-12


def printed(cases, name, run, replace=()):
    text = (cases / name).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return Printed(text, run)


# PRINTED FIGURES

def test_printed_numbers():
    figures = Printed("x = 1.5e-3\nnoise\ny = -2\n  z  =  3  \nx = 1.5e-3\n", "test")
    assert figures.number("x") == pytest.approx(1.5e-3)
    assert figures.number("y") == -2
    assert figures.number("z") == 3


@pytest.mark.parametrize("text", ["", "x = \n", "x = 1 2\n", "y = 1\n"])
def test_missing_figure_fails(text):
    with pytest.raises(ModelError, match="no x"):
        Printed(text, "test").number("x")


@pytest.mark.parametrize("text", ["x = abc\n", "x = nan\n", "x = inf\n", "x = 1\nx = 2\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ModelError):
        Printed(text, "test").number("x")


# RING

def test_ring_basics_from_the_current_print(cases):
    basics = ring_basics(printed(cases, "model_ring_current.txt", "ring"))
    assert basics["ring_band_4g"] == 13
    assert basics["ring_ks"] == pytest.approx(0.1)


def test_ring_without_band_table_fails_clearly(cases):
    ring = printed(cases, "model_ring_current.txt", "ring")
    with pytest.raises(ModelError, match="64 of the 64 band figures.*0 tuning points"):
        ring_tables(ring, ring_basics(ring))


def test_ring_tables(cases, parameters):
    ring = printed(cases, "model_ring_full.txt", "ring")
    tables = ring_tables(ring, ring_basics(ring))
    assert len(tables) == 64 + 14
    for name, value in tables.items():
        assert value == pytest.approx(parameters[name], rel=1e-9)


@pytest.mark.parametrize("replace", [
    [("f_fast_ghz_05 =", "f_fast_ghz_5 =")],
    [("tune_v_6 =", "tune_x_6 =")],
    [("tune_ghz_3 = 4", "tune_ghz_3 = 3")],
    [("f_slow_ghz_07 = 4", "f_slow_ghz_07 = 9")],
    [("band_4g = 1.3", "band_4g = 1.35")],
    [("kv_ghz_per_v = ", "kv_ghz_per_v = -")],
])
def test_ring_garbled_fails(cases, replace):
    ring = printed(cases, "model_ring_full.txt", "ring", replace)
    with pytest.raises(ModelError):
        ring_tables(ring, ring_basics(ring))


def test_tuning_curve_off_by_a_factor_of_2_fails(cases):
    text = (cases / "model_ring_full.txt").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("tune_ghz_"):
            name, value = line.split(" = ")
            line = f"{name} = {2 * float(value)}"
        lines.append(line)
    ring = Printed("\n".join(lines), "ring")
    with pytest.raises(ModelError, match="not 4 GHz"):
        ring_tables(ring, ring_basics(ring))


# INJECTION

def test_inject_cases_in_rising_order_of_step(cases):
    values = inject_parameters(printed(cases, "model_inject.txt", "inject"))
    assert [values[f"inj_step_ps_{case}"] for case in range(6)] == [-20, -5, -2, 2, 5, 20]
    assert [values[f"inj_sc_{case}"] for case in range(6)] == pytest.approx([0.37, 0.40, 0.41, 0.40, 0.39, 0.38])
    assert values["inj_neutral_ps"] == 0.5


@pytest.mark.parametrize("replace", [[("sc_2 = 0.39", "sc_2 = 1.39")], [("sc_5 = 0.37\n", "")],
                                     [("step_ps_1 = -2", "step_ps_1 = 2"), ("step_ps_3 = -5", "step_ps_3 = 5"),
                                      ("step_ps_5 = -20", "step_ps_5 = 20")],
                                     [("neutral_ps = 0.5", "neutral_ps = x")], [("error_ps_4 = 20.5\n", "")],
                                     [("step_ps_2 = 5", "step_ps_2 = 2"), ("error_ps_2 = 5.5", "error_ps_2 = 2.5")]])
def test_inject_garbled_fails(cases, replace):
    with pytest.raises(ModelError):
        inject_parameters(printed(cases, "model_inject.txt", "inject", replace))


def test_raw_errors_as_steps_fail(cases):
    # steps read from zero error instead of the neutral point
    replace = [(f"step_ps_{case} = {step}", f"step_ps_{case} = {step + 0.5:g}")
               for case, step in enumerate([2, -2, 5, -5, 20, -20])]
    with pytest.raises(ModelError, match="neutral point"):
        inject_parameters(printed(cases, "model_inject.txt", "inject", replace))


# TRIM

def test_trim(cases):
    values = trim_parameters(printed(cases, "model_trim.txt", "trim"))
    assert len(values) == 128
    assert values["trim_delay_ps_127"] == pytest.approx(0.49 * 127)


@pytest.mark.parametrize("replace", [[("delay_ps_000 = 0\n", "delay_ps_000 = 0.2\n")],
                                     [("delay_ps_064 = 31.36\n", "")], [("delay_ps_099 =", "delay_ps_99 =")]])
def test_trim_garbled_fails(cases, replace):
    with pytest.raises(ModelError):
        trim_parameters(printed(cases, "model_trim.txt", "trim", replace))


# PUMP

def test_pump(cases):
    values = pump_parameters(printed(cases, "model_pump.txt", "pump"), WINDOW, 0.7)
    assert values["cp_up_ua_3"] == pytest.approx(15.0)
    assert values["cp_dn_ua_3"] == pytest.approx(15.06)
    assert values["pump_step_mv_0"] == pytest.approx(0.1125 * 1.002)
    assert values["cp_cap_pf"] == 4
    assert values["vctrl_preset_v"] == pytest.approx(0.33)


@pytest.mark.parametrize("replace", [
    [("cap_pf = 4", "cap_pf = 8")],                       # a factor of 2 in C
    [("cap_pf = 4", "cap_pf = 2")],
    [("up_ua_2 = 11.25", "up_ua_2 = 22.5")],              # a factor of 2 in one current
    [("step_dn_mv_4 = -", "step_dn_mv_4 = ")],            # a step of the wrong sign
    [("reached = 1\n", "")],                              # the run stopped early
    [("preset_v = 0.33", "preset_v = 0.9")],
])
def test_pump_garbled_fails(cases, replace):
    with pytest.raises(ModelError):
        pump_parameters(printed(cases, "model_pump.txt", "pump", replace), WINDOW, 0.7)
