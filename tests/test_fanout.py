"""The fanout stages and chains: their netlists, OpenSTA's report, ngspice's values and the comparison."""

import pytest

from arbti import fanout, paths, spice

VDD = 1.8
LIMITS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
          "lower_rise": 0.2, "upper_rise": 0.8, "lower_fall": 0.2, "upper_fall": 0.8}
TABLES = {f"arbti_{kind}_01v8": {"pins": {pin: {"capacitance": 0.002} for pin in pins}}
          for kind, pins in (("inv", "A"), ("nand2", "AB"), ("nor2", "AB"))}


def test_a_stage_drives_four_inverters_each_loaded_by_four_pin_capacitances():
    setups = fanout.own_stages("01v8", TABLES)
    assert [each.group for each in setups] == ["arbti_inv_01v8 A", "arbti_nand2_01v8 A", "arbti_nand2_01v8 B",
                                               "arbti_nor2_01v8 A", "arbti_nor2_01v8 B"]
    nand = setups[2]
    dut, *loads = nand.gates
    assert dict(dut.pins) == {"A": "1", "B": nand.input, "Y": nand.output}
    assert len(loads) == 4 and all(gate.cell == "arbti_inv_01v8" and dict(gate.pins)["A"] == nand.output
                                   for gate in loads)
    assert [farads for _, farads in nand.caps] == pytest.approx([4 * 0.002] * 4)
    assert not nand.output_rises


def test_the_chain_falls_on_every_heavy_node_when_its_input_rises():
    chain = fanout.chain("01v8", TABLES)
    path = [gate for gate in chain.gates if gate.instance.split("_")[-1].startswith("s")]
    assert [gate.cell for gate in path] == ["arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8",
                                            "arbti_inv_01v8", "arbti_nand2_01v8", "arbti_nor2_01v8"]
    heavy = {}
    for gate in chain.gates:
        if gate not in path:
            net = dict(gate.pins)["A"]
            heavy[net] = heavy.get(net, 0) + 1
    assert heavy == {f"chain_01v8_n{number}": 20 for number in (1, 3, 5)}
    assert chain.output_rises

    # Every stage inverts, so the odd nodes fall as the input rises
    assert all(fanout.inverting(kind, pin, side) for kind, pin, side in fanout.CHAIN)


def test_the_verilog_ties_side_inputs_and_names_each_ramp_and_node_a_port():
    setups = fanout.own_stages("01v8", TABLES)[1:2]
    text = fanout.verilog(setups)
    assert f"module arbti_fanout ({setups[0].input}, {setups[0].output});" in text
    assert ".B(1'b1)" in text and ".A(1'b1)" not in text
    assert text.count("arbti_inv_01v8 ") == 4


def test_a_pin_without_a_positive_capacitance_fails():
    for value in (0.0, -1e-3, True, "2f"):
        tables = {**TABLES, "arbti_inv_01v8": {"pins": {"A": {"capacitance": value}}}}
        with pytest.raises(fanout.FanoutError, match="capacitance"):
            fanout.own_stages("01v8", tables)
    with pytest.raises(fanout.FanoutError, match="no capacitance of pin A"):
        fanout.own_stages("01v8", {**TABLES, "arbti_inv_01v8": {"pins": {}}})


def report(setups, arrivals):
    lines = []
    for number, each in enumerate(setups):
        for edge in ("rise", "fall"):
            lines.append(f"arbti_fanout {number} {edge}")
            if (number, edge) in arrivals:
                lines.append(f"   {arrivals[(number, edge)]:.6f}   data arrival time")
    return "\n".join(lines)


def test_opensta_arrivals_are_read_per_set_up_and_edge(tmp_path):
    setups = fanout.own_stages("01v8", TABLES)[:2]
    arrivals = {(0, "rise"): 0.04, (0, "fall"): 0.06, (1, "rise"): 0.05, (1, "fall"): 0.07}
    found = fanout.sta_arrivals(report(setups, arrivals), setups, tmp_path)
    assert found[(setups[1].name, "fall")] == pytest.approx(0.07)


def test_a_missing_opensta_path_fails(tmp_path):
    setups = fanout.own_stages("01v8", TABLES)[:2]
    arrivals = {(0, "rise"): 0.04, (0, "fall"): 0.06, (1, "rise"): 0.05}
    with pytest.raises(fanout.FanoutError, match=r"3 of the 4 paths.*nand2_01v8 A, input fall"):
        fanout.sta_arrivals(report(setups, arrivals), setups, tmp_path)


def values(setups, delays, finals=None):
    found = {}
    for number, each in enumerate(setups):
        for tag, edge in (("r", "rise"), ("f", "fall")):
            high = each.output_rises == (edge == "rise")
            found[f"d{number}_{tag}"] = delays[(number, edge)]
            found[f"y{number}_{tag}"] = (finals or {}).get((number, edge), VDD if high else 0.0)
    return found


def test_a_node_that_did_not_settle_fails():
    setups = fanout.own_stages("01v8", TABLES)[:1]
    delays = {(0, "rise"): 4e-11, (0, "fall"): 6e-11}
    result = spice.SweepResult("s", values={"p0": values(setups, delays)})
    assert fanout.spice_times(setups, result, VDD, "tt")[(setups[0].name, "fall")] == pytest.approx(0.06)
    result = spice.SweepResult("s", values={"p0": values(setups, delays, {(0, "fall"): 0.9 * VDD})})
    with pytest.raises(fanout.FanoutError, match="did not settle after the input fall"):
        fanout.spice_times(setups, result, VDD, "tt")
    with pytest.raises(fanout.FanoutError, match="ngspice gave no values"):
        fanout.spice_times(setups, spice.SweepResult("s"), VDD, "tt")
    with pytest.raises(fanout.FanoutError, match="timestep too small"):
        fanout.spice_times(setups, spice.SweepResult("s", errors={"p0": "timestep too small"}), VDD, "tt")


def kit_like(slow_first: bool):
    """Two side states of one pin, the slower one first or second in each tool."""
    setups = fanout.own_stages("01v8", TABLES)[1:3]
    setups = [fanout.Setup(each.name, "pin X", each.family, each.gates, each.input, each.output, each.output_rises,
                           each.slew, each.caps) for each in setups]
    slow, fast = (0.09, 0.05) if slow_first else (0.05, 0.09)
    timed = {(setups[0].name, "rise"): slow, (setups[1].name, "rise"): fast,
             (setups[0].name, "fall"): 0.1, (setups[1].name, "fall"): 0.1}
    simulated = {(setups[0].name, "rise"): fast, (setups[1].name, "rise"): slow,
                 (setups[0].name, "fall"): 0.1, (setups[1].name, "fall"): 0.1}
    return setups, timed, simulated


@pytest.mark.parametrize("slow_first", [True, False])
def test_a_pin_of_several_states_compares_the_slowest_of_each_tool(slow_first):
    setups, timed, simulated = kit_like(slow_first)
    found = fanout.compare("fresh", "kit", setups, timed, simulated, True)
    rising = [each for each in found if each.input_edge == "rise"]
    assert len(rising) == 1 and rising[0].sta == pytest.approx(0.09) and rising[0].spice == pytest.approx(0.09)


def comparison(sta, spice_ns, gated=True):
    return fanout.Comparison("aged", "01v8", "arbti_inv_01v8 A", "rise", "fall", sta, spice_ns, gated)


def test_the_bound_holds_at_ten_percent_and_misses_just_past_it():
    assert comparison(0.11, 0.1).within
    assert not comparison(0.1101, 0.1).within
    assert not comparison(0.0899, 0.1).within
    assert fanout.misses([comparison(0.1101, 0.1), comparison(0.2, 0.1, gated=False)]) == \
        [comparison(0.1101, 0.1).line()]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_error_either_way(order):
    found = [comparison(0.105, 0.1), comparison(0.092, 0.1)][::order]
    assert paths.worst(found).sta == pytest.approx(0.092)
    assert fanout.worst_of(found)["01v8/aged"].sta == pytest.approx(0.092)


def test_each_loaded_node_gives_its_slew_and_a_missing_one_fails():
    setups = fanout.own_stages("01v8", TABLES)[:1]
    delays = {(0, "rise"): 4e-11, (0, "fall"): 6e-11}
    found = {**values(setups, delays), "s0_0_r": 3e-11, "s0_0_f": 9e-11}
    slews = fanout.node_slews(setups, spice.SweepResult("s", values={"p0": found}))
    assert slews == pytest.approx({(setups[0].name, setups[0].output, "rise"): 0.03,
                                   (setups[0].name, setups[0].output, "fall"): 0.09})
    del found["s0_0_f"]
    with pytest.raises(fanout.FanoutError, match="no 20 % to 80 % time"):
        fanout.node_slews(setups, spice.SweepResult("s", values={"p0": found}))


def test_the_chain_probes_every_node_and_a_rising_input_takes_odd_nodes_down():
    chain = fanout.chain("01v8", TABLES)
    assert [net for net, _ in chain.probes] == [f"chain_01v8_n{number}" for number in range(1, 7)]
    assert [rises for _, rises in chain.probes] == [False, True, False, True, False, True]
    point = fanout.point([chain], VDD, LIMITS)
    line = next(line for line in point.block.splitlines() if line.startswith("meas tran s0_0_r "))
    assert f"val={0.8 * VDD:.9g}" in line.split("targ")[0] and "fall=1" in line
