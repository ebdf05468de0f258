import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import net_caps  # noqa: E402

NETLIST = """* small extracted cell
.subckt cell RESP RESN VSS
X0 RESP gate VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 RESP VSS 2.0e-15
Cw1 VSS RESP 0.5f
Cw2 RESP vcasp 3e-15
Cw3 vcasp RESN 4.0e-16
Cw4 RESN VSS 1.2e-15
Cw5 RESN RESN 9e-15
Rfloat0 net_1 0 1e15
.ends
"""


def caps(text=NETLIST):
    return net_caps.read_caps(text.splitlines())


def test_known_sums():
    found = caps()
    assert net_caps.between(found, "RESP", "VSS") == pytest.approx(2.5e-15)
    assert net_caps.between(found, "RESN", "vcasp") == pytest.approx(0.4e-15)
    assert net_caps.between(found, "RESP", "RESN") == 0.0


def test_both_orders_give_one_sum():
    found = caps()
    assert net_caps.between(found, "VSS", "RESP") == net_caps.between(found, "RESP", "VSS")
    swapped = caps(NETLIST.replace("Cw0 RESP VSS", "Cw0 VSS RESP").replace("Cw1 VSS RESP", "Cw1 RESP VSS"))
    assert net_caps.between(swapped, "RESP", "VSS") == pytest.approx(2.5e-15)


def test_partners_largest_first_and_self_ignored():
    assert net_caps.partners(caps(), "RESP") == [("vcasp", pytest.approx(3e-15)), ("VSS", pytest.approx(2.5e-15))]
    assert [net for net, _ in net_caps.partners(caps(), "RESN")] == ["VSS", "vcasp"]


def test_report_lists_only_couplings_above_the_floor():
    text = net_caps.report(caps(), ["RESN"], 1e-15)
    assert "RESN: 1.6 fF in all" in text
    assert "VSS" in text and "vcasp" not in text


@pytest.mark.parametrize("line", [
    "Cw9 RESP VSS",
    "Cw9 RESP VSS 1.0e-15x",
    "Cw9 RESP VSS abc",
    "Cw9 RESP VSS 1e-15 extra",
])
def test_garbled_line_fails(line):
    with pytest.raises(net_caps.NetlistError):
        caps(NETLIST + line + "\n")


def test_unknown_net_fails():
    with pytest.raises(net_caps.NetlistError):
        net_caps.partners(caps(), "RESX")


def test_netlist_without_capacitors_fails():
    with pytest.raises(net_caps.NetlistError):
        caps(".subckt cell A B\nR1 A B 1k\n.ends\n")


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert net_caps.main([str(tmp_path / "none.spice")]) == 1


def test_command_prints_residue_nets(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert net_caps.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "RESP: 5.5 fF in all" in out and "vcasp" in out
