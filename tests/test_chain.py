# ------------------------------------------------------------------------
# test_chain.py  Chain bench figures on synthetic waves
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from planted import in_copy, patched_copy
from walc import chain

VDD    = 1.2
FREQ   = 10e6
PERIOD = 1 / FREQ
OMEGA  = 2 * math.pi * FREQ
POINTS = 500
TIME   = np.linspace(0, chain.PERIODS * PERIOD, chain.PERIODS * POINTS + 1)

# input bit of each cycle, the judged ones from cycle 4
BITS = (0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1)

# supply current of each CMOS stage, amperes
CMOS_CURRENTS = (40e-9, 60e-9, 70e-9, 80e-9, 100e-9)

# cycle in which a wrong bit is planted
WRONG_CYCLE = 7


# ------------------------------------------------------------------------
# sine clock on a series R-C
# ------------------------------------------------------------------------

def resistance(form, stage):
    return 20e3 * stage * (1 + 0.5 * chain.FORMS.index(form))


def capacitance(form, stage):
    return (4 + stage) * 1e-15


def rc_clock(form, stage):
    """Peak current and lead angle of the R-C on a stage's clock, vdd/2 peak at freq."""
    r, c = resistance(form, stage), capacitance(form, stage)
    impedance = math.hypot(r, 1 / (OMEGA * c))
    return VDD / 2 / impedance, math.atan(1 / (OMEGA * r * c))


def closed_form(form, stage):
    """(drawn, returned) per period of a clock of vdd/2 (1 + sin) on its R-C, joules.

    The power V0 (1 + sin u) I0 sin(u + lead) is negative only where
    sin(u + lead) < 0, as 1 + sin u never is. Over that half period it
    integrates to V0 I0 / w (pi cos(lead) / 2 - 2), and over the whole
    period to V0 I0 / w pi cos(lead), which is I0^2 R T / 2.
    """
    peak, lead = rc_clock(form, stage)
    returned = VDD / 2 * peak / OMEGA * (2 - math.pi * math.cos(lead) / 2)
    dissipated = peak ** 2 * resistance(form, stage) * PERIOD / 2
    return dissipated + returned, returned


def clock_phase(stage):
    """Angle of the SIN source of a stage at time zero, as chain.clock_line writes it."""
    return math.radians(-90 - 90 * chain.phase(stage))


# ------------------------------------------------------------------------
# waves of a whole run
# ------------------------------------------------------------------------

def stage_clock(stage):
    return VDD / 2 * (1 + np.sin(OMEGA * TIME + clock_phase(stage)))


def held(stage, bits, one=None, zero=0.0):
    """Y and YB of a stage: its 1 is one times its clock, its 0 sits at zero volts."""
    clock = stage_clock(stage)
    start = (stage - 1) * PERIOD / 4
    cycle = np.floor((TIME - start) / PERIOD).astype(int)
    bit = np.array([bits[c] if 0 <= c < len(bits) else 0 for c in cycle])
    high = clock * (1.0 if one is None else one)
    return np.where(bit == 1, high, zero), np.where(bit == 1, zero, high)


def input_wave(bits):
    cycle = np.minimum(np.floor(TIME / PERIOD).astype(int), len(bits) - 1)
    return VDD * np.array([bits[c] for c in cycle], dtype=float)


def synthetic(wrong=None, droop=None, zeros=None):
    """Every vector of a chain run, with each stage ideal unless told.

    wrong is (form key, stage) that holds the wrong bit in WRONG_CYCLE,
    droop is (form key, stage, share) whose 1 is (1 - share) of its clock,
    and zeros maps (form key, stage) to the level of its held 0.
    """
    waves = {"time": TIME}
    for form in chain.FORMS:
        key = form.key
        waves[f"v({key}_a)"] = input_wave(BITS)
        waves[f"v({key}_ab)"] = VDD - input_wave(BITS)
        waves[f"i(v{key}_a)"] = waves[f"i(v{key}_ab)"] = np.zeros_like(TIME)
        for stage in range(1, len(form.stages) + 1):
            peak, lead = rc_clock(form, stage)
            angle = OMEGA * TIME + clock_phase(stage)

            # ngspice gives the current into the source's positive node
            waves[f"v({key}_pc{stage})"] = stage_clock(stage)
            waves[f"i(v{key}_pc{stage})"] = -peak * np.sin(angle + lead)
            waves[f"v({key}_vdd{stage})"] = np.full_like(TIME, VDD)
            waves[f"i(v{key}_vdd{stage})"] = np.zeros_like(TIME)

            bits = list(BITS)
            if wrong == (key, stage):
                bits[WRONG_CYCLE] = 1 - bits[WRONG_CYCLE]
            one = 1 - droop[2] if droop and droop[:2] == (key, stage) else None
            zero = (zeros or {}).get((key, stage), 0.0)
            waves[f"v({key}_y{stage})"], waves[f"v({key}_yb{stage})"] = held(stage, bits, one, zero)

    cmos = chain.CMOS_KEY
    waves[f"v({cmos}_a)"] = input_wave(BITS)
    waves[f"i(v{cmos}_a)"] = np.zeros_like(TIME)
    for stage, current in enumerate(CMOS_CURRENTS, 1):
        waves[f"v({cmos}_vdd{stage})"] = np.full_like(TIME, VDD)
        waves[f"i(v{cmos}_vdd{stage})"] = np.full_like(TIME, -current)
        waves[f"v({cmos}_y{stage})"] = input_wave(BITS)
    return waves


def meas_log():
    """The deck's .meas lines, with every energy from the closed forms."""
    start, stop = chain.ENERGY_START * PERIOD, (chain.ENERGY_START + chain.CYCLES) * PERIOD
    energies = {}
    for form in chain.FORMS:
        for source in chain.sources(form):
            energies[source.name] = (0.0, 0.0)
        for stage in range(1, len(form.stages) + 1):
            drawn, returned = closed_form(form, stage)
            energies[f"{form.key}_pc{stage}"] = (chain.CYCLES * drawn, chain.CYCLES * returned)
    for source in chain.cmos_sources():
        energies[source.name] = (0.0, 0.0)
    for stage, current in enumerate(CMOS_CURRENTS, 1):
        energies[f"{chain.CMOS_KEY}_vdd{stage}"] = (VDD * current * (stop - start), 0.0)
    lines = []
    for name, (drawn, returned) in energies.items():
        lines.append(f"m_{name}_drawn       =  {drawn:.9e} from=  {start:.6e} to=  {stop:.6e}")
        lines.append(f"m_{name}_returned    =  {returned:.9e} from=  {start:.6e} to=  {stop:.6e}")
    return "\n".join(lines) + "\n"


def run_figures(wrong=None, droop=None, zeros=None):
    """Figures of a synthetic run as a dict; module-level so that a planted copy can call it."""
    wrong = tuple(wrong) if wrong else None
    droop = tuple(droop) if droop else None
    zeros = {tuple(stage): level for stage, level in zeros or ()}
    return dict(chain.figures(synthetic(wrong, droop, zeros), meas_log(), VDD, FREQ))


@pytest.fixture(scope="module")
def ideal():
    return run_figures()


# ------------------------------------------------------------------------
# energy
# ------------------------------------------------------------------------

def femtojoules_per_stage(form):
    """Closed-form dissipation of a form's clocks per cycle and per stage of the register."""
    total = sum(drawn - returned for drawn, returned in
                (closed_form(form, stage) for stage in range(1, len(form.stages) + 1)))
    return total * 1e15 / chain.STAGES


def test_energy_per_stage_against_the_closed_form(ideal):
    """Each form's fJ per cycle and stage, the sixth clock of PAL-2NF2 counted, to 0.1%."""
    for form in chain.FORMS:
        assert ideal[f"{form.key}_energy_fj"] == pytest.approx(femtojoules_per_stage(form), rel=1e-3)
    nf2 = next(form for form in chain.FORMS if form.key == "nf2")
    assert len(nf2.stages) == chain.STAGES + 1


def test_returned_share_against_the_closed_form(ideal):
    for form in chain.FORMS:
        drawn = sum(closed_form(form, stage)[0] for stage in range(1, len(form.stages) + 1))
        returned = sum(closed_form(form, stage)[1] for stage in range(1, len(form.stages) + 1))
        assert ideal[f"{form.key}_returned_pct"] == pytest.approx(100 * returned / drawn, rel=1e-4)
        assert 50 < ideal[f"{form.key}_returned_pct"] < 100


def test_source_energies_against_the_closed_form(ideal):
    form = chain.FORMS[1]
    drawn, returned = closed_form(form, 3)
    assert ideal[f"{form.key}_pc3_drawn_fj"] == pytest.approx(drawn * 1e15, rel=1e-3)
    assert ideal[f"{form.key}_pc3_returned_fj"] == pytest.approx(returned * 1e15, rel=1e-3)
    assert ideal[f"{form.key}_pc3_net_fj"] == pytest.approx((drawn - returned) * 1e15, rel=1e-3)


def test_cmos_energy_per_stage(ideal):
    """vdd I T summed over the five supplies, per stage; ratios to it."""
    expected = VDD * sum(CMOS_CURRENTS) * PERIOD * 1e15 / chain.STAGES
    assert ideal[f"{chain.CMOS_KEY}_energy_fj"] == pytest.approx(expected, rel=1e-6)
    for form in chain.FORMS:
        assert ideal[f"{form.key}_energy_ratio"] == pytest.approx(
            femtojoules_per_stage(form) / expected, rel=1e-3)


def test_integrations_agree(ideal):
    assert ideal["energy_agreement_pct"] < 0.1
    assert ideal["energy_quadrature_pct"] < 0.1


# ------------------------------------------------------------------------
# levels and Works
# ------------------------------------------------------------------------

def test_ideal_chains_work_with_no_residue(ideal):
    """Every stage works, and each level, read at the stage's own offset, is 0 V."""
    for form in chain.FORMS:
        assert ideal[f"{form.key}_works"] == 1
        for stage in range(1, len(form.stages) + 1):
            assert ideal[f"{form.key}_s{stage}_works"] == 1
            for name in ("logic0", "hold0", "idle", "droop"):
                assert ideal[f"{form.key}_s{stage}_{name}_v"] == pytest.approx(0.0, abs=1e-6)
    assert ideal[f"{chain.CMOS_KEY}_works"] == 1


@pytest.mark.parametrize("stage", [3, 6])
def test_wrong_bit_in_one_stage_fails_the_form(stage):
    """A wrong bit in stage 3, or in the sixth stage that only feeds stage 5 back."""
    found = run_figures(wrong=("nf2", stage))
    assert found["nf2_works"] == 0
    assert found[f"nf2_s{stage}_works"] == 0
    assert all(found[f"nf2_s{other}_works"] == 1 for other in range(1, 7) if other != stage)
    assert found["nf1_works"] == 1 and found["n_works"] == 1


@pytest.mark.parametrize("level, other", [(0.05, 0.03), (0.03, 0.05)])
def test_form_levels_are_those_of_the_loaded_stage(level, other):
    """The form's logic-0 is stage 5's held 0, whether stage 4's is higher or lower."""
    found = run_figures(zeros=[[["nf1", chain.LOADED], level], [["nf1", 4], other]])
    assert found["nf1_logic0_v"] == pytest.approx(level, abs=1e-6)
    assert found["nf1_hold0_v"] == pytest.approx(level, abs=1e-6)
    assert found["nf1_s4_hold0_v"] == pytest.approx(other, abs=1e-6)


@pytest.mark.parametrize("share, works", [(0.099, 1), (0.101, 0)])
def test_droop_either_side_of_a_tenth_of_vdd(share, works):
    """A held 1 at (1 - share) of its clock in stage 2 of PAL-2NF1."""
    found = run_figures(droop=("nf1", 2, share))
    assert found["nf1_s2_droop_v"] == pytest.approx(share * VDD, abs=1e-4)
    assert found["nf1_s2_works"] == works
    assert found["nf1_works"] == works


def test_wrong_cmos_bit_fails():
    waves = synthetic()
    last = waves[f"v({chain.CMOS_KEY}_y{chain.STAGES})"]
    cycle = np.floor(TIME / PERIOD).astype(int) == WRONG_CYCLE
    last[cycle] = VDD - last[cycle]
    assert chain.cmos_works(waves, VDD, PERIOD) == 0


# ------------------------------------------------------------------------
# planted copies
# ------------------------------------------------------------------------

def test_planted_energy_scale_is_caught(tmp_path):
    """fJ figures taken at twice their value."""
    top = patched_copy(tmp_path, "chain_energy_doubled.patch")
    found = in_copy(top, run_figures)
    form = chain.FORMS[2]
    assert found[f"{form.key}_energy_fj"] != pytest.approx(femtojoules_per_stage(form), rel=1e-3)


def test_planted_works_of_the_loaded_stage_is_caught(tmp_path):
    """Works taken from the loaded stage alone misses the wrong bit of stage 6."""
    top = patched_copy(tmp_path, "chain_works_loaded_stage.patch")
    assert in_copy(top, run_figures, ["nf2", 6])["nf2_works"] == 1


def test_planted_stage_offset_is_caught(tmp_path):
    """Stages read a quarter period early see the 1 of the cycle before at half its clock."""
    top = patched_copy(tmp_path, "chain_stage_offset_early.patch")
    found = in_copy(top, run_figures)
    assert found["nf1_idle_v"] == pytest.approx(VDD / 2, abs=1e-3)


def test_planted_droop_limit_is_caught(tmp_path):
    top = patched_copy(tmp_path, "levels_droop_limit_raised.patch")
    assert in_copy(top, run_figures, None, ["nf1", 2, 0.101])["nf1_works"] == 1
