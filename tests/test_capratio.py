# ---------------------------------------------------------------------------
# test_capratio.py: capacitor ratios from extracted netlists
# ---------------------------------------------------------------------------
import pytest

from vibra_tiles.checks import capratio

UNIT = 2.0 * 6.77 * 6.77   # fF of a 6.62 um square at tt


def _netlist(tmp_path, groups, wires=(), extra=""):
    lines = ["* hand netlist", ".subckt caps " + " ".join(f"T{g} B{g}" for g in groups)]
    index = 0
    for group, count in groups.items():
        for _ in range(count):
            lines.append(f"X{index} T{group} B{group} sky130_fd_pr__cap_mim_m3_1 l=6.62 w=6.62")
            index += 1
    for number, (first, second, femto) in enumerate(wires):
        lines.append(f"Cw{number} {first} {second} {femto}e-15")
    lines += ["Rsubstrate untied_substrate 0 1m", extra, ".ends caps"]
    path = tmp_path / "caps.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_units_alone_give_the_hand_ratio(tmp_path):
    path = _netlist(tmp_path, {"IP": 20, "SP": 6})
    (ratio,) = capratio.ratios(path, [("IP", "SP")], 10 / 3)
    assert ratio.value == pytest.approx(10 / 3, rel=1e-12)
    assert capratio.mim_ff(6.62, 6.62) == pytest.approx(UNIT)


def test_wiring_between_the_plates_counts(tmp_path):
    path = _netlist(tmp_path, {"IP": 20, "SP": 6},
                    wires=[("TIP", "BIP", 10.0), ("BSP", "TSP", 3.0), ("TIP", "BSP", 50.0)])
    (ratio,) = capratio.ratios(path, [("IP", "SP")], 10 / 3)
    # only wiring between a group's own plates adds to it
    assert ratio.value == pytest.approx((20 * UNIT + 10.0) / (6 * UNIT + 3.0), rel=1e-9)


def test_limit_edge(tmp_path, capsys):
    # IP exactly 0.5 % over 10/3 of SP passes, a little more fails
    edge = 6 * UNIT * 10 / 3 * 0.005
    path = _netlist(tmp_path, {"IP": 20, "SP": 6}, wires=[("TIP", "BIP", edge)])
    assert capratio.main([path, "--ratio", "IP:SP", "--expect", "10/3"]) == 0
    path = _netlist(tmp_path, {"IP": 20, "SP": 6}, wires=[("TIP", "BIP", edge + 0.2)])
    assert capratio.main([path, "--ratio", "IP:SP", "--expect", "10/3"]) == 1
    assert "CAPRATIO FAIL IP/SP" in capsys.readouterr().out


def test_worst_in_both_orders(tmp_path, capsys):
    path = _netlist(tmp_path, {"IP": 20, "SP": 6, "IN": 20, "SN": 6},
                    wires=[("TIP", "BIP", 2.0), ("TIN", "BIN", 5.0)])
    for order in (["IP:SP", "IN:SN"], ["IN:SN", "IP:SP"]):
        argv = [path, "--expect", "10/3"]
        for item in order:
            argv += ["--ratio", item]
        assert capratio.main(argv) == 0
        assert capsys.readouterr().out.strip().splitlines()[-1].startswith("CAPRATIO PASS worst IN/SN")


def test_missing_and_garbled(tmp_path, capsys):
    assert capratio.main([str(tmp_path / "none.spice"), "--ratio", "IP:SP", "--expect", "10/3"]) == 2
    assert "no extracted netlist" in capsys.readouterr().out
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(capratio.RatioError, match="empty"):
        capratio.ratios(str(empty), [("IP", "SP")], 10 / 3)
    garbled = _netlist(tmp_path, {"IP": 20, "SP": 6}, extra="Cw9 TIP BIP lots")
    with pytest.raises(capratio.RatioError, match="not understood"):
        capratio.ratios(garbled, [("IP", "SP")], 10 / 3)
    missing = _netlist(tmp_path, {"IP": 20})
    with pytest.raises(capratio.RatioError, match="TSP"):
        capratio.ratios(missing, [("IP", "SP")], 10 / 3)


def test_limit_edge_below(tmp_path, capsys):
    # SP's wiring pulls IP/SP down: exactly 0.5 % under 10/3 passes, a little more fails
    # (20 u) / (6 u + w) = 10/3 x 0.995 gives w = 6 u (1 / 0.995 - 1)
    edge = 6 * UNIT * (1 / 0.995 - 1)
    path = _netlist(tmp_path, {"IP": 20, "SP": 6}, wires=[("TSP", "BSP", edge - 1e-9)])
    assert capratio.main([path, "--ratio", "IP:SP", "--expect", "10/3"]) == 0
    path = _netlist(tmp_path, {"IP": 20, "SP": 6}, wires=[("TSP", "BSP", edge + 0.05)])
    assert capratio.main([path, "--ratio", "IP:SP", "--expect", "10/3"]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("CAPRATIO FAIL IP/SP -0.50")


def test_multiplier_counts(tmp_path, capsys):
    # one IP line with m=4 stands for four units: 23 against 6, far off 10/3
    path = _netlist(tmp_path, {"IP": 19, "SP": 6},
                    extra="X99 TIP BIP sky130_fd_pr__cap_mim_m3_1 l=6.62 w=6.62 m=4")
    (ratio,) = capratio.ratios(path, [("IP", "SP")], 10 / 3)
    assert ratio.value == pytest.approx(23 / 6, rel=1e-12)
    assert capratio.main([path, "--ratio", "IP:SP", "--expect", "10/3"]) == 1
    path = _netlist(tmp_path, {"IP": 18, "SP": 6},
                    extra="X99 TIP BIP sky130_fd_pr__cap_mim_m3_1 l=6.62 w=6.62 m=2 mult=1")
    assert capratio.ratios(path, [("IP", "SP")], 10 / 3)[0].value == pytest.approx(10 / 3, rel=1e-12)


@pytest.mark.parametrize("extra, message", [
    ("X99 TIP BIP sky130_fd_pr__cap_mim_m3_1 l=6.62 w=6.62 mult=0", "mult=0 is no device count"),
    ("X99 TIP BIP sky130_fd_pr__cap_mim_m3_1 l=6.62 w=6.62 m=-1", "m=-1 is no device count"),
    ("X99 TIP BIP sky130_fd_pr__cap_mim_m3_1 l=6.62u w=6.62", "l=6.62u is not a plain number"),
    ("X99 TIP BIP sky130_fd_pr__cap_mim_m3_1 l=6.62", "MiM without w and l"),
])
def test_bad_device_lines(tmp_path, extra, message):
    path = _netlist(tmp_path, {"IP": 20, "SP": 6}, extra=extra)
    with pytest.raises(capratio.RatioError, match=message):
        capratio.ratios(path, [("IP", "SP")], 10 / 3)


@pytest.mark.parametrize("expect", ["10/0", "ten", "10/3/1", "-10/3", "10", ""])
def test_garbled_expect(tmp_path, capsys, expect):
    path = _netlist(tmp_path, {"IP": 20, "SP": 6})
    assert capratio.main([path, "--ratio", "IP:SP", f"--expect={expect}"]) == 2
    assert capsys.readouterr().out.startswith("CAPRATIO ERROR: --expect")


@pytest.mark.parametrize("ratio", ["IP", "IP:", ":SP", "IP:SP:IN"])
def test_ratio_without_two_groups(tmp_path, capsys, ratio):
    path = _netlist(tmp_path, {"IP": 20, "SP": 6})
    assert capratio.main([path, "--ratio", ratio, "--expect", "10/3"]) == 2
    assert "are not all NUM:DEN" in capsys.readouterr().out
