import shutil
import subprocess
from pathlib import Path

import pytest

from mobile_bridge.kit import load_kit
from mobile_bridge.measure import symmetry
from mobile_bridge.measure.symmetry import SymmetryError
from mobile_bridge.netlist.comparator import comparator_circuit
from mobile_bridge.sizing.comparator import size_comparator
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cdc.toml"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"

LATCH = (("QP", "QN"),)


def netlist(*couplings):
    lines = ["* comparator, written by hand", ".subckt comparator QP QN VSS",
             "X0 qp qn VSS VSS sg13_lv_nmos w=1u l=0.13u"]
    lines += [f"Cw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(couplings)]
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"


def latch(*couplings):
    """The QP/QN balance of a hand netlist in which both latch nodes also see 2 fF to VSS."""
    text = netlist(("qp", "VSS", "2f"), ("qn", "VSS", "2f"), *couplings)
    [balance] = symmetry.compare(symmetry.parse_couplings(text), LATCH)
    return balance


# READING

def test_values_sum_by_pair_whatever_the_case():
    text = netlist(("qp", "VSS", "1f"), ("VSS", "QP", "1e-15"), ("qn", "tailg", "0.5p"), ("qn", "VSS", "2E-15"))
    assert symmetry.parse_couplings(text) == {
        frozenset(("QP", "VSS")): pytest.approx(2e-15),
        frozenset(("QN", "TAILG")): pytest.approx(0.5e-12),
        frozenset(("QN", "VSS")): pytest.approx(2e-15),
    }


# LIMITS

def test_equal_couplings_pass():
    balance = latch(("qp", "tailg", "10f"), ("qn", "tailg", "10f"))
    assert not balance.misses
    assert balance.largest.difference == 0


@pytest.mark.parametrize("left, right, miss", [
    # 10 % of the larger value binds above 3 fF
    ("10f", "8.99f", True), ("8.99f", "10f", True),
    ("10f", "9.01f", False), ("9.01f", "10f", False),
    # the 0.3 fF floor binds below it
    ("1f", "0.69f", True), ("0.69f", "1f", True),
    ("1f", "0.71f", False), ("0.71f", "1f", False),
])
def test_each_limit(left, right, miss):
    balance = latch(("qp", "tailg", left), ("qn", "tailg", right))
    assert [item.net for item in balance.misses] == (["TAILG"] if miss else [])


def test_a_coupling_on_one_side_alone_misses():
    balance = latch(("qn", "tail", "0.31f"))
    [item] = balance.misses
    assert (item.net, item.left, item.right) == ("TAIL", 0.0, pytest.approx(0.31e-15))


def test_the_pair_between_itself_is_not_compared():
    balance = latch(("qp", "qn", "5f"))
    assert [item.net for item in balance.comparisons] == ["VSS"]


# MIRRORS

def test_a_third_net_in_a_pair_is_compared_with_its_mirror():
    pairs = LATCH + (("OUTP", "OUTN"),)
    to_vss = (("OUTP", "VSS", "1f"), ("OUTN", "VSS", "1f"), ("qp", "VSS", "2f"), ("qn", "VSS", "2f"))
    crossed = symmetry.parse_couplings(netlist(("qp", "OUTP", "2f"), ("qn", "OUTN", "2f"), *to_vss))
    same = symmetry.parse_couplings(netlist(("qp", "OUTP", "2f"), ("qn", "OUTP", "2f"), *to_vss))

    # QP-OUTP against QN-OUTN passes only with the mirror, QP-OUTP against QN-OUTP fails only with it
    assert not symmetry.compare(crossed, pairs)[0].misses
    assert [item.net for item in symmetry.compare(crossed, LATCH)[0].misses] == ["OUTN", "OUTP"]
    misses = symmetry.compare(same, pairs)[0].misses
    assert [(item.net, item.partner) for item in misses] == [("OUTN", "OUTP"), ("OUTP", "OUTN")]
    assert not symmetry.compare(same, LATCH)[0].misses


# LARGEST DIFFERENCE

@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_the_largest_difference_of_a_pair(first, second):
    balance = latch(("qp", "enm1", "5f"), ("qn", "enm1", f"{5 + first}f"),
                    ("qp", "enm2", f"{5 + second}f"), ("qn", "enm2", "5f"))
    largest = balance.largest
    assert largest.net == ("ENM2" if second > first else "ENM1")
    assert largest.difference == pytest.approx(2e-15)
    assert max(largest.left, largest.right) == pytest.approx(7e-15)


def test_the_report_gives_each_pair_and_each_miss(capsys):
    symmetry.report([latch(("qp", "tailg", "10.3f"), ("qn", "tailg", "0.8f"))])
    assert capsys.readouterr().out.splitlines() == [
        "QP/QN: largest difference 9.500 fF, QP-TAILG 10.300 fF, QN-TAILG 0.800 fF",
        "  miss: QP-TAILG 10.300 fF, QN-TAILG 0.800 fF, 9.500 fF apart, 1.030 fF allowed",
    ]


# INPUTS THAT FAIL

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SymmetryError, match="cannot read"):
        symmetry.read_couplings(tmp_path / "comparator.spice")


@pytest.mark.parametrize("line, message", [
    ("Cw9 qp VSS 1.2x", "not a number"),
    ("Cw9 qp VSS 1..2f", "not a number"),
    ("Cw9 qp VSS", "not a coupling capacitor"),
    ("R0 qp VSS 10", "not a coupling capacitor"),
    ("+ 1e-15", "continuation"),
    ("Cw9 qp VSS -1e-15", "not a finite capacitance"),
    ("Cw9 qp VSS 1e999", "not a finite capacitance"),
    ("Cw9 qp QP 1e-15", "joins a net to itself"),
])
def test_a_line_that_cannot_be_read_fails(line, message):
    text = netlist(("qp", "VSS", "2f"), ("qn", "VSS", "2f")).replace(".ends", f"{line}\n.ends")
    with pytest.raises(SymmetryError, match=f"line 6: .*{message}"):
        symmetry.parse_couplings(text)


def test_a_netlist_without_couplings_fails():
    with pytest.raises(SymmetryError, match="no coupling capacitors"):
        symmetry.parse_couplings(netlist())


@pytest.mark.parametrize("couplings, message", [
    ((("qp", "VSS", "2f"), ("qn", "VSS", "2f")), "OUTP is not in the netlist"),
    ((("qp", "VSS", "2f"), ("qn", "VSS", "2f"), ("OUTP", "OUTN", "1f")), "OUTP couples to no net but its partner"),
])
def test_a_declared_net_without_couplings_fails(couplings, message):
    found = symmetry.parse_couplings(netlist(*couplings))
    with pytest.raises(SymmetryError, match=message):
        symmetry.compare(found, LATCH + (("OUTP", "OUTN"),))


# EXTRACTED COMPARATOR

@pytest.fixture(scope="module")
def pairs():
    return comparator_circuit(size_comparator(load_spec(SPEC), load_kit()).devices).mirror_pairs


@pytest.fixture(scope="module")
def extracted():
    # signoff's own extraction of the built cell, the netlist that its benches simulate
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the comparator cannot be extracted")
    run = subprocess.run(["signoff", "extract", "signoff/cdc.toml", "comparator"], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return EXTRACTED


def test_the_extracted_comparator_holds_its_mirror_pairs(pairs, extracted):
    balances = symmetry.compare(symmetry.read_couplings(extracted), pairs)
    symmetry.report(balances)
    assert [balance.pair for balance in balances] == list(pairs)
    misses = [f"{item.pair[0]}-{item.net} {item.left * 1e15:.3f} fF, {item.pair[1]}-{item.partner} "
              f"{item.right * 1e15:.3f} fF" for balance in balances for item in balance.misses]
    assert not misses, "\n".join(misses)


def test_a_coupling_moved_from_qn_to_qp_fails(pairs, extracted):
    # QN's largest coupling to a net outside every pair moves onto QP, so QN keeps none of it
    text = extracted.read_text()
    found = symmetry.parse_couplings(text)
    paired = {net for pair in pairs for net in pair}
    thirds = {next(iter(key - {"QN"})): value for key, value in found.items() if "QN" in key}
    net = max((name for name in thirds if name not in paired), key=thirds.get)
    assert thirds[net] >= 1e-15

    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and {fields[1].upper(), fields[2].upper()} == {"QN", net}:
            fields[1:3] = ["qp" if field.upper() == "QN" else field for field in fields[1:3]]
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    assert moved

    balance = symmetry.compare(symmetry.parse_couplings("\n".join(lines)), pairs)[pairs.index(("QP", "QN"))]
    [item] = [item for item in balance.misses if item.net == net]
    assert item.left == pytest.approx(found.get(frozenset(("QP", net)), 0.0) + thirds[net])
    assert item.right == 0


def test_inputs_couple_alike_to_the_tail(extracted):
    # TAIL rises by most of the supply when CLK rises, so a difference here moves the balance on the
    # 1x top plates; 1 % is 0.02 fF, where one pitch of longer gate verticals gave 0.16 fF
    found = symmetry.read_couplings(extracted)
    inp, inn = found[frozenset(("INP", "TAIL"))], found[frozenset(("INN", "TAIL"))]
    assert abs(inp - inn) <= 0.01 * max(inp, inn), f"INP-TAIL {inp * 1e15:.3f} fF, INN-TAIL {inn * 1e15:.3f} fF"
