# ------------------------------------------------------------------
# test_layout_balance.py   pair balance and node load, R+C netlist
# ------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from aloft_cells.analysis import balance
from conftest import CASES, ROOT

DRIVER = (CASES / "balance" / "driver_rc.spice").read_text()
FF = 1e-15

CASE_PAIRS = (("o1p", "o1n"), ("outp", "outn"))
CASE_BUDGET = {node: balance.BUDGETS[node] for node in ("o1", "out")}


def swap(text, first, second):
    """The netlist with two nets, and their pieces, exchanged."""
    return re.sub(rf"(?<=\s)({first}|{second})(?=__|\s)",
                  lambda found: second if found.group(1) == first else first, text)


def change(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def without(text, pattern):
    return "".join(line for line in text.splitlines(True) if not re.match(pattern, line))


def full_driver(text):
    """The case with equal wiring on every other driver net, for the default pairs and budget."""
    extra = [f"Cw{100 + index} {net} vss 1e-14" for index, net in
             enumerate(("inp", "inn", "e1p", "e1n", "c1p", "c1n", "e2p", "e2n", "bl", "bd"))]
    return text.replace(".ends vga_driver", "\n".join(extra) + "\n.ends vga_driver")


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_pieces_join_their_net():
    nets = balance.read(DRIVER)
    assert nets["o1p"].pieces == {"o1p", "o1p__label2xn0", "o1p__label2xt0", "o1p__label2xt1"}
    assert "o1p__label2xn0" not in nets and "vss" not in nets
    assert nets["o1p"].resistance == pytest.approx(1.5 + 40 + 58.5)
    assert nets["o1n"].resistance == pytest.approx(1.5 + 40 + 55.4)
    assert nets["o1p"].coupling["o1n"] == pytest.approx((2 + 1) * FF)
    assert nets["net_4_1_0"].resistance == 0.0       # its Rfloat tie to 0 is no wiring


def test_partner_counts_twice_in_node_and_once_in_pair():
    ground, partner, other = (12 + 10 + 6 + 2) * FF, (2 + 1) * FF, (1.5 + 0.5) * FF
    nodes, _ = balance.node_wiring(DRIVER, CASE_BUDGET)
    pairs, _ = balance.pair_balance(DRIVER, CASE_PAIRS)
    assert nodes["o1p"]["ground"] == pytest.approx(ground)
    assert nodes["o1p"]["partner"] == pytest.approx(partner)
    assert nodes["o1p"]["other"] == pytest.approx(other)
    assert nodes["o1p"]["figure"] == pytest.approx(ground + other + 2 * partner)
    assert pairs["o1"]["capacitance"][0] == pytest.approx(ground + other + partner)


def test_substrate_counts_as_ground():
    nets = balance.read(change(DRIVER, "Cw11 o1p outp 1.5e-15", "Cw11 o1p sub 1.5e-15"))
    assert nets["o1p"].ground == pytest.approx(31.5 * FF)
    assert "outp" not in nets["o1p"].coupling


def test_device_lines_are_not_wiring():
    text = change(DRIVER, "Rw0 o1p", "RA o1p__label2xt1 vdd sub rppd w=2.6e-6 l=4.93e-6 b=0 m=4\n"
                                      "CA o1p vss cap_cmim w=8.2u l=8.2u\nRw0 o1p")
    nets = balance.read(text)
    assert nets["o1p"].resistance == pytest.approx(100)
    assert nets["o1p"].ground == pytest.approx(30 * FF)


def test_continuation_lines_are_joined():
    nets = balance.read(change(DRIVER, "Cw12 o1p vss 1.2e-14", "Cw12 o1p vss\n+ 1.2e-14"))
    assert nets["o1p"].ground == pytest.approx(30 * FF)


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

def test_pairs_either_side_of_the_limit():
    pairs, worst = balance.pair_balance(DRIVER, CASE_PAIRS)
    assert pairs["o1"]["pct"] > balance.BALANCE_LIMIT
    assert pairs["o1"]["pct"] == pytest.approx(3.1)
    assert pairs["out"]["pct"] < balance.BALANCE_LIMIT
    assert pairs["out"]["pct"] == pytest.approx(2.9)
    assert worst == "o1"


def test_pair_figure_is_the_larger_difference():
    pairs, _ = balance.pair_balance(DRIVER, CASE_PAIRS)
    assert pairs["o1"]["capacitance_pct"] == pytest.approx(2.0)
    assert pairs["o1"]["pct"] == pairs["o1"]["resistance_pct"]
    assert pairs["out"]["resistance_pct"] == 0.0
    assert pairs["out"]["pct"] == pairs["out"]["capacitance_pct"]


def test_no_resistance_on_either_side_reports_zero():
    pairs, _ = balance.pair_balance(without(DRIVER, r"Rw[0-7] "), CASE_PAIRS)
    assert pairs["o1"]["resistance"] == (0.0, 0.0)
    assert pairs["o1"]["resistance_pct"] == 0.0
    assert pairs["o1"]["pct"] == pytest.approx(2.0)


def test_node_over_its_budget():
    nodes, worst = balance.node_wiring(DRIVER, CASE_BUDGET)
    assert nodes["outn"]["figure"] == pytest.approx(42.42 * FF)
    assert nodes["outn"]["ratio"] > 1
    assert nodes["outp"]["ratio"] < 1
    assert worst == "outn"


# ------------------------------------------------------------------
# The worst, in either order
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("o1p", "o1n"), ("outp", "outn")])
def test_worse_side_found_on_p_or_n(first, second):
    swapped = swap(DRIVER, first, second)
    pairs, _ = balance.pair_balance(swapped, CASE_PAIRS)
    nodes, worst = balance.node_wiring(swapped, CASE_BUDGET)
    assert pairs["o1"]["pct"] == pytest.approx(3.1)
    assert pairs["out"]["pct"] == pytest.approx(2.9)
    assert worst == ("outp" if first == "outp" else "outn")
    assert nodes[worst]["ratio"] == pytest.approx(1.01)


@pytest.mark.parametrize("pairs", [CASE_PAIRS, CASE_PAIRS[::-1]])
def test_worst_pair_found_wherever_listed(pairs):
    _, worst = balance.pair_balance(DRIVER, pairs)
    assert worst == "o1"
    _, worst = balance.pair_balance(change(DRIVER, "Cw20 outn vss 2.9e-14", "Cw20 outn vss 3.1e-14"), pairs)
    assert worst == "out"


@pytest.mark.parametrize("budget", [CASE_BUDGET, dict(reversed(CASE_BUDGET.items()))])
def test_worst_node_found_wherever_listed(budget):
    _, worst = balance.node_wiring(DRIVER, budget)
    assert worst == "outn"
    nodes, worst = balance.node_wiring(change(DRIVER, "Cw4 o1n vss 1.2e-14", "Cw4 o1n vss 2.2e-14"), budget)
    assert worst == "o1n"
    assert nodes["o1n"]["ratio"] == pytest.approx(47.3 / 45)


# ------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------

GARBLED = [
    (lambda text: change(text, "Cw13 o1p__label2xn0 vss 1e-14", "Cw13 o1p__label2xn0 vss 1e-1x4"), "unreadable capacitor"),
    (lambda text: change(text, "Cw13 o1p__label2xn0 vss 1e-14", "Cw13 o1p__label2xn0 vss"), "unreadable capacitor"),
    (lambda text: change(text, "Rw5 o1n__label3xn0 o1n__label3xt1 55.4", "Rw5 o1n__label3xn0 o1n__label3xt1 55,4"),
     "unreadable resistor"),
    (lambda text: change(text, ".ends vga_driver", ""), "no .ends"),
    (lambda text: change(text, ".subckt vga_driver", ".subckt vga_core"), "no .subckt"),
    (lambda text: without(text, r"\S+ o1n\S* "), "o1n"),
]


@pytest.mark.parametrize("edit, says", GARBLED)
def test_garbled_netlist_fails(edit, says):
    with pytest.raises(balance.BalanceError, match=says):
        balance.pair_balance(edit(DRIVER), CASE_PAIRS)
    with pytest.raises(balance.BalanceError, match=says):
        balance.node_wiring(edit(DRIVER), CASE_BUDGET)


def test_default_pairs_need_every_driver_net():
    with pytest.raises(balance.BalanceError, match="inp"):
        balance.pair_balance(DRIVER)
    with pytest.raises(balance.BalanceError, match="c1p"):
        balance.node_wiring(DRIVER)


# ------------------------------------------------------------------
# The bench and the command
# ------------------------------------------------------------------

def bench(tmp_path, text):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "balance.py")],
                          capture_output=True, text=True, env={"SIGNOFF_NETLIST": str(netlist)})


def test_bench_prints_both_reports(tmp_path):
    done = bench(tmp_path, full_driver(DRIVER))
    assert done.returncode == 0, done.stderr
    printed = done.stdout.splitlines()
    for line in ("outn_node_ff = 42.42", "o1_budget_ff = 45", "node_worst_ratio = 1.010",
                 "o1p_cap_ff = 35.00", "o1_cap_difference_pct = 2.00", "o1_res_difference_pct = 3.10",
                 "out_difference_pct = 2.90", "bd_res_ohm = 0.00", "blbd_difference_pct = 0.00",
                 "balance_worst_pct = 3.10"):
        assert line in printed
    assert all(re.fullmatch(r"\w+ = -?[\d.]+", line) for line in printed)


def test_command_prints_what_the_bench_prints(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(full_driver(DRIVER))
    done = subprocess.run([sys.executable, "-m", "aloft_cells.analysis.balance", str(netlist), "--cell", "vga_driver"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout == bench(tmp_path, full_driver(DRIVER)).stdout


@pytest.mark.parametrize("edit, says", GARBLED)
def test_bench_fails_on_bad_netlists(tmp_path, edit, says):
    done = bench(tmp_path, full_driver(edit(DRIVER)))
    assert done.returncode != 0
    assert says in done.stderr


def test_bench_fails_on_a_missing_node(tmp_path):
    done = bench(tmp_path, DRIVER)
    assert done.returncode != 0
    assert "c1p" in done.stderr


def test_bench_fails_without_a_netlist(tmp_path):
    for environment in ({"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")}, {}):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "balance.py")],
                              capture_output=True, text=True, env=environment)
        assert done.returncode != 0
        assert "SIGNOFF_NETLIST" in done.stderr
