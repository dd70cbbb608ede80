import os

import pytest

from lagwell import coupling

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def measure(name, positive, negative, **options):
    return coupling.coupling(coupling.capacitors(case(name)), positive, negative, **options)


def test_known_answer():
    l0 = measure("coupling_known.spice", "l0p", "l0n")
    assert l0["coupling"] == pytest.approx(30e-15, rel=1e-9)
    assert (l0["net"], l0["side"]) == ("b", "l0n")
    assert l0["share"] == pytest.approx(0.0025, rel=1e-9)
    assert l0["total_p"] == pytest.approx(624e-15, rel=1e-9)
    assert l0["total_n"] == pytest.approx(530e-15, rel=1e-9)
    assert l0["difference"] == pytest.approx(94 / 577, rel=1e-9)

    core = measure("coupling_known.spice", "xap1_corep", "xap1_coren")
    assert core["coupling"] == pytest.approx(45e-15, rel=1e-9)
    assert (core["net"], core["side"]) == ("c", "xap1_corep")
    assert core["total_p"] == pytest.approx(485e-15, rel=1e-9)
    assert core["total_n"] == pytest.approx(515e-15, rel=1e-9)
    assert core["difference"] == pytest.approx(-0.06, rel=1e-9)


def test_every_capacitor_doubled():
    l0 = measure("coupling_double.spice", "l0p", "l0n")
    assert l0["coupling"] == pytest.approx(60e-15, rel=1e-9)
    assert l0["share"] == pytest.approx(0.005, rel=1e-9)
    assert l0["total_p"] == pytest.approx(1248e-15, rel=1e-9)
    assert l0["total_n"] == pytest.approx(1060e-15, rel=1e-9)
    assert l0["difference"] == pytest.approx(94 / 577, rel=1e-9)
    core = measure("coupling_double.spice", "xap1_corep", "xap1_coren")
    assert core["coupling"] == pytest.approx(90e-15, rel=1e-9)


def test_half_the_integrating_capacitance_doubles_the_share():
    l0 = measure("coupling_known.spice", "l0p", "l0n", cd=6e-12)
    assert l0["share"] == pytest.approx(0.005, rel=1e-9)


def test_largest_on_either_side():
    known = measure("coupling_known.spice", "l0p", "l0n")
    swapped = measure("coupling_swapped.spice", "l0p", "l0n")
    assert (known["side"], swapped["side"]) == ("l0n", "l0p")
    assert known["coupling"] == swapped["coupling"] == pytest.approx(30e-15, rel=1e-9)
    assert swapped["total_p"] == pytest.approx(530e-15, rel=1e-9)
    assert swapped["difference"] == pytest.approx(-94 / 577, rel=1e-9)

    known = measure("coupling_known.spice", "xap1_corep", "xap1_coren")
    swapped = measure("coupling_swapped.spice", "xap1_corep", "xap1_coren")
    assert (known["side"], swapped["side"]) == ("xap1_corep", "xap1_coren")
    assert swapped["coupling"] == pytest.approx(45e-15, rel=1e-9)
    assert swapped["difference"] == pytest.approx(0.06, rel=1e-9)


def test_pair_given_n_first():
    result = measure("coupling_known.spice", "l0n", "l0p")
    assert result["total_p"] == pytest.approx(530e-15, rel=1e-9)
    assert result["total_n"] == pytest.approx(624e-15, rel=1e-9)
    assert result["difference"] == pytest.approx(-94 / 577, rel=1e-9)
    assert (result["coupling"], result["side"]) == (pytest.approx(30e-15, rel=1e-9), "l0n")


def test_partner_counted_only_when_asked():
    result = measure("coupling_known.spice", "l0p", "l0n", with_partner=True)
    assert result["coupling"] == pytest.approx(100e-15, rel=1e-9)
    assert {result["net"], result["side"]} == {"l0p", "l0n"}


def test_command_prints_table_and_values(capsys):
    assert coupling.main([case("coupling_known.spice")]) == 0
    out = capsys.readouterr().out
    assert "| l0p/l0n | 30.00 fF | b | l0n | 0.250 % | 624.0 fF | 530.0 fF | +16.29 % |" in out
    assert "| xap1_corep/xap1_coren | 45.00 fF | c | xap1_corep | 0.375 % | 485.0 fF | 515.0 fF | -6.00 % |" in out
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert lines["l0_coupling_fF"] == "30"
    assert lines["l0_coupling_net"] == "b"
    assert lines["xap1_core_difference_pct"] == "-6"
    assert len(lines) == 14


def test_garbled_file_fails(capsys):
    assert coupling.main([case("coupling_garbled.spice")]) == 1
    assert "30q not understood" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    ".subckt lagwell_core a b\nC1 a b 1f\n",
    ".subckt lagwell_core a b\nC1 a b\n.ends\n",
    ".subckt lagwell_core a b\nC1 a b -1f\n.ends\n",
    ".subckt lagwell_core a b\nwhat is this\n.ends\n",
    ".subckt other a b\nC1 a b 1f\n.ends\n",
    "C1 a b 1f\n",
])
def test_broken_netlist_fails(tmp_path, text):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    assert coupling.main([str(path)]) == 1


def test_missing_net_fails(capsys):
    assert coupling.main([case("coupling_known.spice"), "--pair", "l2p", "l2n"]) == 1
    assert "l2p is not in the netlist" in capsys.readouterr().err


def test_pair_without_signal_coupling_fails(tmp_path):
    path = tmp_path / "supplies.spice"
    path.write_text(".subckt lagwell_core vss vdd l0p l0n\nC1 l0p vss 1f\nC2 l0n vdd 1f\nC3 l0p l0n 1f\n.ends\n")
    assert coupling.main([str(path), "--pair", "l0p", "l0n"]) == 1
