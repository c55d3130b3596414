import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_run  # noqa: E402
import noise  # noqa: E402
import loop_whole  # noqa: E402


def subckt_ports(text, name):
    """Port names of subcircuit `name`, continuation lines joined."""
    for line in noise.joined(text):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no subcircuit {name}")


def instance(text, name):
    """Nodes and cell of the instance line `name` of a netlist."""
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            return words[1:-1], words[-1]
    raise AssertionError(f"no instance {name}")


def connections(text, instance_name, cell_text, cell):
    nodes, used = instance(text, instance_name)
    assert used == cell
    ports = subckt_ports(cell_text, cell)
    assert len(nodes) == len(ports)
    return dict(zip(ports, nodes))


TOP = (ROOT / "circuits" / "easel_strobe.spice").read_text()
PFD = (ROOT / "circuits" / "pfd.spice").read_text()


def test_pump_off_is_a_port_of_the_top_level_and_holds_the_pfd():
    assert "pump_off" in subckt_ports(TOP, "easel_strobe")
    pfd = connections(TOP, "xpfd", PFD, "pfd")
    assert pfd["hold"] == "pump_off"
    assert pfd["en"] == "pfd_en"


def test_the_pfd_enable_is_en_and_not_hold_ahead_of_the_reset_gate():
    body = PFD[PFD.index(".subckt pfd "):PFD.index(".ends pfd\n")]
    inverter = connections(body, "xenb", PFD, "pfd_inv")
    gate = connections(body, "xhold", PFD, "pfd_nor2_enable")
    reset = connections(body, "xgate", PFD, "pfd_nand2_rst")
    assert inverter["a"] == "en"
    assert {gate["a"], gate["b"]} == {inverter["y"], "hold"}
    assert reset["b"] == gate["y"]
    assert reset["a"] == "bothr"


def test_the_enable_gate_is_a_nor():
    body = PFD[PFD.index(".subckt pfd_nor2_enable"):]
    body = body[:body.index(".ends")]
    devices = [line.split("$")[0].split() for line in body.splitlines()[1:] if line.startswith("x")]
    series = [d for d in devices if d[-3] == "sg13_lv_pmos"]
    parallel = [d for d in devices if d[-3] == "sg13_lv_nmos"]
    assert {d[2] for d in series} == {"a", "b"} and {d[2] for d in parallel} == {"a", "b"}
    assert all(d[1] == "y" and d[3] == "vss" for d in parallel)
    assert series[0][3] == "vdd" and series[0][1] == series[1][3] and series[1][1] == "y"


def whole_loop_decks():
    ctx = {"header": "* header", "netlist": "* cells"}
    state = {"vcs0": 0.1, "is0": 0.0, "nodes": {}}
    yield loop_whole.whole_deck(ctx, "* cells", 1e-6, state)
    yield loop_run.transistor_deck(ctx, 24, 0.6, state, 5e-9, 1e-6)


def test_whole_loop_decks_tie_pump_off_low_on_its_own_port():
    ports = subckt_ports(TOP, "easel_strobe")
    for deck in whole_loop_decks():
        nodes, cell = instance(deck, "xdut")
        assert cell == "easel_strobe" and len(nodes) == len(ports)
        wired = dict(zip(ports, nodes))
        assert all(node == port for port, node in wired.items() if port != "vss")
        assert "vpump_off pump_off_src 0 0.0" in deck and "rpump_off pump_off_src pump_off 100" in deck


def test_the_settling_deck_ties_the_pfd_hold_low():
    source = (ROOT / "benches" / "loop_run.py").read_text()
    (line,) = [part for part in source.split('"') if part.startswith("xpfd ")]
    pfd = connections(line, "xpfd", PFD, "pfd")
    assert pfd["hold"] == "0" and pfd["en"] == "pfd_en"


def test_the_pfd_bench_ties_the_hold_low():
    source = (ROOT / "benches" / "pfd.py").read_text()
    (line,) = [text for text in source.splitlines() if text.startswith("xpfd ")]
    pfd = connections(line, "xpfd", PFD, "pfd")
    assert pfd["hold"] == "0" and pfd["en"] == "en"
