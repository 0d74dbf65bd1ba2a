import math

import numpy as np
import pytest
from spicelib import RawRead

from gomsizer.pregain import (CAP_WIRING, UNIT_WIRING, WIRING, PregainError, divider_cutoff,
                              load_for_cutoff, size)
from gomsizer.spice import SpiceError, run

FC = 10e6
C1 = 2e-12
UNIT = 6631.2724  # ohm, the default unit as drawn
END_CAP = 6.019075e-15  # F, rppd body at each end of that unit
HALF_POWER_DB = -10 * math.log10(2)


def ac_response(result, trace):
    """Frequency and complex response of one trace from an .ac run."""
    if not result.raw.is_file():
        raise SpiceError(f"{result.folder}: ngspice wrote no raw file")
    raw = RawRead(str(result.raw))
    frequency = np.real(raw.get_trace("frequency").get_wave())
    return frequency, np.asarray(raw.get_trace(trace).get_wave())


def half_power_frequency(frequency, response):
    """First frequency where the response is 3.01 dB below its low-frequency value."""
    gain_db = 20 * np.log10(np.abs(response) / abs(response[0]))
    below = np.flatnonzero(gain_db < HALF_POWER_DB)
    assert below.size and below[0] > 0, "the sweep does not cross -3.01 dB"
    i = below[0]
    log_frequency = np.interp(HALF_POWER_DB, [gain_db[i], gain_db[i - 1]],
                              [math.log(frequency[i]), math.log(frequency[i - 1])])
    return math.exp(log_frequency)


# FIRST-ORDER LIMIT

@pytest.mark.parametrize("r1", [3, 2])
def test_cutoff_without_body_or_wiring_is_first_order(r1):
    # R1||R2 is 3u * 2u / 5u = 1.2u for both dividers
    parallel = 1.2 * UNIT
    expected = 1 / (2 * math.pi * parallel * C1)
    assert expected == pytest.approx(10.000277e6, rel=1e-6)
    assert divider_cutoff(UNIT, 0.0, C1, r1, wiring=0.0) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("r1", [3, 2])
def test_body_and_wiring_lower_the_cutoff(r1):
    bare = divider_cutoff(UNIT, 0.0, C1, r1, wiring=0.0)
    body = divider_cutoff(UNIT, END_CAP, C1, r1, wiring=0.0)
    wired = divider_cutoff(UNIT, END_CAP, C1, r1, wiring=WIRING)
    assert wired < body < bare
    assert divider_cutoff(UNIT, 2 * END_CAP, C1, r1, wiring=0.0) < body


@pytest.mark.parametrize("r1", [3, 2])
def test_wiring_resistance_adds_to_the_thevenin_resistance(r1):
    # every unit grows by UNIT_WIRING, so R1||R2 by 1.2 UNIT_WIRING; CAP_WIRING is in series with C1
    thevenin = 1.2 * (UNIT + UNIT_WIRING) + CAP_WIRING
    expected = 1 / (2 * math.pi * thevenin * C1)
    computed = divider_cutoff(UNIT, 0.0, C1, r1, 0.0, UNIT_WIRING, CAP_WIRING)
    assert computed == pytest.approx(expected, rel=2e-5)
    assert computed / divider_cutoff(UNIT, 0.0, C1, r1) == pytest.approx(7957.53 / 7998.31, abs=1e-5)


# CMIM FOR THE CUTOFF

def test_load_for_cutoff_brackets_fc():
    load = load_for_cutoff(FC, UNIT, END_CAP, WIRING, C1)
    assert 0 < load < C1
    cutoffs = [divider_cutoff(UNIT, END_CAP, load, r1, WIRING) for r1 in (3, 2)]
    assert min(cutoffs) < FC < max(cutoffs)
    assert sum(cutoffs) / 2 == pytest.approx(FC, rel=1e-9)


def test_load_without_body_or_wiring_is_first_order():
    expected = 1 / (2 * math.pi * FC * 1.2 * UNIT)
    assert load_for_cutoff(FC, UNIT, 0.0, 0.0, 2 * C1) == pytest.approx(expected, rel=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: the cmim side is on a 5 nm grid, a step of about 0.028 % "
                   "in fc, and the two dividers lie 0.015 % apart, so the sized cutoffs bracket fc only "
                   "where the rounding falls that way; with the wiring resistance allowance both lie "
                   "above fc (10.0006 and 10.0021 MHz)")
def test_sized_cutoffs_bracket_fc(kit):
    sizing = size(kit)
    assert sizing.cap < sizing.c1
    assert min(sizing.cutoff_25, sizing.cutoff_35) < FC < max(sizing.cutoff_25, sizing.cutoff_35)
    assert (sizing.cutoff_25 + sizing.cutoff_35) / 2 == pytest.approx(FC, rel=1e-3)


def test_sized_mean_cutoff_within_a_grid_step(kit):
    sizing = size(kit)
    mean = (sizing.cutoff_25 + sizing.cutoff_35) / 2
    step = 2 * 5e-9 / (sizing.cap_side_nm * 1e-9)  # relative change of C for one grid step of the side
    assert abs(mean / FC - 1) < step / 2 + 1e-6


# REFUSED INPUTS

@pytest.mark.parametrize("wiring", [-1e-15, C1, 1.5 * C1])
def test_size_refuses_wiring_outside_c1(kit, wiring):
    with pytest.raises(PregainError, match="wiring allowance .* must lie between 0 and C1"):
        size(kit, c1=C1, wiring=wiring)


@pytest.mark.parametrize("wiring", [C1, 1.5 * C1])
def test_load_for_cutoff_refuses_wiring_of_c1_or_more(wiring):
    with pytest.raises(PregainError, match="wiring"):
        load_for_cutoff(FC, UNIT, END_CAP, wiring, C1)


@pytest.mark.parametrize("unit", [0.0, -UNIT])
def test_divider_cutoff_refuses_unit_not_positive(unit):
    with pytest.raises(PregainError, match="positive unit"):
        divider_cutoff(unit, END_CAP, C1, 3, WIRING)


@pytest.mark.parametrize("unit", [0.0, -UNIT])
def test_load_for_cutoff_refuses_unit_not_positive(unit):
    with pytest.raises(PregainError, match="positive unit"):
        load_for_cutoff(FC, unit, END_CAP, WIRING, C1)


@pytest.mark.parametrize("resistance", [-1e-3, UNIT, math.nan, math.inf])
@pytest.mark.parametrize("name", ["unit_wiring", "cap_wiring"])
def test_wiring_resistance_outside_the_unit_refused(kit, name, resistance):
    with pytest.raises(PregainError, match="wiring resistance .* must lie between 0 and the"):
        divider_cutoff(UNIT, END_CAP, C1, 3, WIRING, **{name: resistance})
    with pytest.raises(PregainError, match="wiring resistance"):
        load_for_cutoff(FC, UNIT, END_CAP, WIRING, C1, **{name: resistance})
    with pytest.raises(PregainError, match="wiring resistance"):
        size(kit, **{name: resistance})


def test_wiring_resistance_just_inside_the_unit_accepted():
    assert divider_cutoff(UNIT, END_CAP, C1, 3, WIRING, 0.0, 0.999 * UNIT) > 0


def test_divider_cutoff_names_negative_wiring():
    with pytest.raises(PregainError, match="wiring"):
        divider_cutoff(UNIT, END_CAP, C1, 3, -1e-15)


def test_load_for_cutoff_names_negative_wiring():
    with pytest.raises(PregainError, match="wiring"):
        load_for_cutoff(FC, UNIT, END_CAP, -1e-15, C1)


# SECOND METHOD

def test_divider_cutoff_against_ngspice(kit, tmp_path):
    sizing = size(kit)
    w, l, side = sizing.unit_w_nm / 1000, sizing.unit_l_nm / 1000, sizing.cap_side_nm / 1000
    nodes = ["in", "n1", "n2", "out", "n4", "0"]
    units = "\n".join(f"XR{k} {nodes[k - 1]} {nodes[k]} 0 rppd w={w}u l={l}u" for k in range(1, 6))
    deck = f"""2/5 divider, common-mode node grounded, no wiring
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
VIN in 0 dc 0 ac 1
{units}
XC out 0 cap_cmim w={side}u l={side}u
.ac dec 1000 1k 100meg
.end
"""
    frequency, response = ac_response(run(deck, kit, tmp_path, name="divider"), "v(out)")
    assert abs(response[0]) == pytest.approx(2 / 5, rel=1e-6)

    simulated = half_power_frequency(frequency, response)
    computed = divider_cutoff(sizing.unit, sizing.end_cap, sizing.cap, 3, wiring=0.0)
    print(f"\n2/5 divider -3.01 dB: computed {computed / 1e6:.5f} MHz, ngspice {simulated / 1e6:.5f} MHz, "
          f"difference {(simulated - computed) / computed * 100:+.4f} %")
    assert simulated == pytest.approx(computed, rel=5e-3)


def test_unit_body_capacitance_against_ngspice(kit, tmp_path):
    sizing = size(kit)
    deck = f"""rppd unit with both ends tied
.lib cornerRES.lib res_typ
.temp 27
VTEST a 0 dc 0 ac 1
XR a a 0 rppd w={sizing.unit_w_nm / 1000}u l={sizing.unit_l_nm / 1000}u
.ac dec 1 1meg 100meg
.end
"""
    frequency, current = ac_response(run(deck, kit, tmp_path, name="body"), "i(vtest)")
    capacitance = -np.imag(current) / (2 * np.pi * frequency)
    print(f"\nrppd body: computed {2 * sizing.end_cap * 1e15:.4f} fF, "
          f"ngspice {capacitance[0] * 1e15:.4f} fF")
    assert capacitance == pytest.approx(2 * sizing.end_cap, rel=1e-2, abs=0)


def test_wiring_resistance_shift_against_ngspice(kit, tmp_path):
    sizing = size(kit)
    w, l, side = sizing.unit_w_nm / 1000, sizing.unit_l_nm / 1000, sizing.cap_side_nm / 1000
    nodes = ["in", "n1", "n2", "out", "n4", "0"]
    bare = "\n".join(f"XR{k} {nodes[k - 1]} {nodes[k]} 0 rppd w={w}u l={l}u" for k in range(1, 6))
    wired = "\n".join(f"XR{k} {nodes[k - 1]} w{k} 0 rppd w={w}u l={l}u\nRW{k} w{k} {nodes[k]} {UNIT_WIRING}"
                      for k in range(1, 6))
    responses = {}
    for name, units, plate in (("bare", bare, "out"), ("wired", wired, "plate")):
        deck = f"""2/5 divider, {name}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
VIN in 0 dc 0 ac 1
{units}
RC out plate {CAP_WIRING}
XC {plate} 0 cap_cmim w={side}u l={side}u
.ac dec 1000 1k 20meg
.end
"""
        frequency, response = ac_response(run(deck, kit, tmp_path / name, name=name), "v(out)")
        responses[name] = half_power_frequency(frequency, response)

    simulated = responses["wired"] / responses["bare"] - 1
    computed = (divider_cutoff(sizing.unit, sizing.end_cap, sizing.cap, 3, 0.0, UNIT_WIRING, CAP_WIRING)
                / divider_cutoff(sizing.unit, sizing.end_cap, sizing.cap, 3, 0.0) - 1)
    print(f"\nwiring resistance moves the 2/5 cutoff by {computed * 100:+.4f} % (model), "
          f"{simulated * 100:+.4f} % (ngspice)")
    assert simulated == pytest.approx(computed, rel=0.05)
