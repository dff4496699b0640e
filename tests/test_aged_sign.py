"""The aged inverter against the first-order prediction: right device, right sign, right size."""

import pytest

from arbti import cells, characterise, config, liberty, nbti, spice

SLEW = 0.01
LOAD = 0.005


@pytest.fixture(scope="module")
def ratios(tmp_path_factory):
    corner = config.corner("tt_025C_1v80")
    header = liberty.kit_header(liberty.kit_path(corner["kit_liberty"]))
    limits = characterise.thresholds(header)
    shift = nbti.device_shift("01v8", "tt", "ten-year-105C", "rd-predictive", "A")
    shifts = {"mp_a": {"value": shift.volts, "comment": shift.comment()}}

    # Both netlists in a folder of the test's own
    folder = tmp_path_factory.mktemp("aged_sign")
    netlists = {}
    for label, given in (("fresh", None), ("aged", shifts)):
        path = folder / f"{label}.sp"
        path.write_text(cells.netlist_text("inv", "01v8", given, f"arbti_inv_01v8 {label}"))
        netlists[label] = path

    sweeps = []
    for label, path in netlists.items():
        header_text = characterise.header_text("arbti_inv_01v8", "inv", corner, path)
        point = characterise.transient_point("inv", "A", {}, SLEW, LOAD, corner["vdd"], limits)
        point.label = "p0"
        sweeps.append(spice.Sweep(f"tests/aged_sign/{label}", header_text, [point]))
    results = spice.simulate(sweeps, 2)

    delay = {}
    for label in netlists:
        result = results[f"tests/aged_sign/{label}"]
        assert not result.errors, result.errors
        values = result.values["p0"]
        delay[label] = {"rise": values["d_f"], "fall": values["d_r"]}
    return {edge: delay["aged"][edge] / delay["fresh"][edge] for edge in ("rise", "fall")}, shift


def test_rising_output_slows_by_the_first_order_amount(ratios):
    ratio, shift = ratios

    # First order: alpha * dVth / (Vdd - |Vth|) with alpha about 1.3 for this device,
    # 1.3 * 0.1650 / (1.8 - 0.5517) = 0.172. A halved shift gives about 1.09 and a
    # doubled one about 1.5, so the band catches a factor of 2 either way.
    predicted = 1.3 * shift.volts / (1.8 - shift.vth)
    assert predicted == pytest.approx(0.172, abs=0.002)
    assert 1.12 < ratio["rise"] < 1.35


def test_falling_output_is_left_alone(ratios):
    ratio, _ = ratios
    assert ratio["fall"] == pytest.approx(1.0, abs=0.02)
