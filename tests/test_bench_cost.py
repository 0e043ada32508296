import math

import pytest

from tolerant_fold import DesignError, bench_cost, ngspice

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
hold_vd             =  5.790880e-01
final_vd            =  5.793730e-01
settle_err_mv = 2.8500000000e-01
sim_ns = 6.8210000000e+02
"""


def rows(*runs):
    return [{"step_ps": step, "settle_err_mv": settle, "hold_vd": hold} for step, settle, hold in runs]


def test_per_ns():
    assert bench_cost.per_ns(682.1, 682.1) == 1.0
    assert bench_cost.per_ns(90, 94.3) == pytest.approx(0.9544, abs=1e-4)


@pytest.mark.parametrize("core_s, sim_ns", [(0, 10), (10, 0), (-1, 10), (math.nan, 10), (10, math.inf),
                                            (None, 10), ("12", 10)])
def test_per_ns_refuses_empty_or_garbled(core_s, sim_ns):
    with pytest.raises(DesignError):
        bench_cost.per_ns(core_s, sim_ns)


def test_figure_from_log():
    assert bench_cost.figure(ngspice.values(LOG), "sim_ns") == 682.1


@pytest.mark.parametrize("log", [LOG.replace("sim_ns = 6.8210000000e+02\n", ""),
                                 LOG.replace("sim_ns = 6.8210000000e+02", "sim_ns = 6.82.1"),
                                 LOG + "sim_ns = 1.0\n"])
def test_figure_missing_garbled_or_twice_fails(log):
    with pytest.raises(DesignError):
        bench_cost.figure(ngspice.values(log), "sim_ns")


def test_nan_figure_fails():
    with pytest.raises(DesignError):
        ngspice.values(LOG.replace("2.8500000000e-01", "nan"))


def test_step_table_and_choice():
    table = bench_cost.step_table(rows((2, 0.2850, 0.579088), (10, 0.2900, 0.579100), (20, 0.3700, 0.579130),
                                       (50, 0.2860, 0.579300)), 2)
    assert [round(row["d_settle_mv"], 4) for row in table] == [0, 0.005, 0.085, 0.001]
    assert [round(row["d_hold_mv"], 4) for row in table] == [0, 0.012, 0.042, 0.212]
    assert bench_cost.chosen_step(table) == 20


def test_choice_needs_both_figures_under_the_bar():
    table = bench_cost.step_table(rows((2, 1.0, 0.5), (10, 1.1, 0.5), (20, 1.0, 0.5002)), 2)
    assert bench_cost.chosen_step(table) == 2


def test_step_table_without_reference_fails():
    with pytest.raises(DesignError):
        bench_cost.step_table(rows((10, 0.29, 0.579)), 2)


def test_header_and_tail_of_garbled_deck_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* no cells\n.temp -40\n.control\n.endc\n.end\n")
    with pytest.raises(DesignError):
        bench_cost.header_and_tail(deck)


def test_header_and_tail(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.temp -40\n.include cells.spice\nVdd vdd 0 1\n.control\n.endc\n.param spare=0\n.end\n")
    head, tail = bench_cost.header_and_tail(deck)
    assert head == "* run\n.temp -40\n.include cells.spice\n"
    assert tail == ".param spare=0\n.end\n"


def test_error_line_stops_a_run_that_printed_its_figures():
    ngspice.check(LOG, "run.sp")
    with pytest.raises(DesignError, match="Timestep too small"):
        ngspice.check(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "run.sp")
