"""Injected charge of the upset pulses."""

import math
import re

import pytest

from colser import spice
from colser.netlist import NetlistError, parse_value
from colser.benches.upset import MARGIN, RECT_PS, STEP, Case, Strike, hit_amplitude, hit_shape, read_time
from conftest import ROOT, require_kit, run_filled

DECK = ROOT / "benches" / "crosscheck" / "pulse_charge.sp"
CHARGE_FC = 1000.0
FINE_STEP = 1e-12

# Hand figures, written apart from the bench's constants so that a wrong bench fails
RISE_TIME, FALL_TIME = 10e-12, 100e-12
WINDOW = 10.1e-9
RECT_CURRENT = 10e-3
EDGE_TIME = 50e-12
FIGURES = ("dexp_at_10ps", "dexp_at_1ps") + tuple(f"rect_{duration}ps" for duration in RECT_PS)

# The trapezoidal sum of meas integ at a 10 ps step loses a little of the 10 ps rise
TOLERANCES = {"dexp_at_10ps": 5e-3, "dexp_at_1ps": 1e-4, **{f"rect_{duration}ps": 1e-3 for duration in RECT_PS}}

ALTER = re.compile(r"^alter\s+@(\w+)\[(\w+)\]\s*=\s*\[(.*)\]$", re.I)
SOURCE = re.compile(r"^(I\w+)\s+\S+\s+\S+\s+(\w+)\((.*)\)$", re.I)
TRAN = re.compile(r"^tran\s+(.*)$", re.I)


def strike(pulse, size):
    return Strike(Case("stored1", ("hit",), (1,)), pulse, size)


# Hand calculation

def dexp_charge_fc():
    """Integral of the double exponential up to the end of its run."""
    amplitude = CHARGE_FC / (FALL_TIME - RISE_TIME)
    fall = FALL_TIME * (1 - math.exp(-WINDOW / FALL_TIME))
    rise = RISE_TIME * (1 - math.exp(-WINDOW / RISE_TIME))
    return amplitude * (fall - rise)


def rect_charge_fc(duration):
    """Plateau plus the two linear edges of a rectangle."""
    return RECT_CURRENT * (duration * 1e-12 + EDGE_TIME / 2 + EDGE_TIME / 2) * 1e15


def hand_charges():
    charges = {"dexp_at_10ps": dexp_charge_fc(), "dexp_at_1ps": dexp_charge_fc()}
    for duration in RECT_PS:
        charges[f"rect_{duration}ps"] = rect_charge_fc(duration)
    return charges


# Log and deck readers

def read_charges(text):
    """The charge in fC that the deck prints for each figure."""
    charges = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            pytest.fail(f"the log holds {len(lines)} lines for {name}")
        try:
            value = float(lines[0])
        except ValueError:
            pytest.fail(f"{name} reads '{lines[0]}', not a number")
        if not math.isfinite(value) or value <= 0:
            pytest.fail(f"{name} reads {value}")
        charges[name] = value
    return charges


def values(text, where):
    try:
        return tuple(parse_value(word, where) for word in text.split())
    except NetlistError as error:
        pytest.fail(str(error))


def deck_steps(text):
    """The deck's quiet sources, then every alter and tran of its control block in order."""
    sources, steps = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{DECK.name}:{number}"
        if match := SOURCE.match(line):
            sources[match.group(1).lower()] = (match.group(2).lower(),) + values(match.group(3), where)
        elif match := ALTER.match(line):
            steps.append(("alter", match.group(1).lower(), match.group(2).lower()) + values(match.group(3), where))
        elif match := TRAN.match(line):
            steps.append(("tran",) + values(match.group(1), where))
    return sources, steps


def bench_steps():
    """The same sources and runs, written from the bench's own shapes, step and read time."""
    sources = {"idexp": ("exp",) + hit_shape("dexp", 0), "irect": ("pulse",) + hit_shape("rect", 0)}
    dexp = strike("dexp", CHARGE_FC)
    dexp_stop = read_time(dexp) + MARGIN
    steps = [("alter", "idexp", "exp") + hit_shape("dexp", hit_amplitude(dexp, 1)),
             ("tran", 1e-12, dexp_stop, 0, STEP),
             ("tran", 1e-12, dexp_stop, 0, FINE_STEP),
             ("alter", "idexp", "exp") + hit_shape("dexp", 0)]
    for duration in RECT_PS:
        rect = strike("rect", duration)
        steps += [("alter", "irect", "pulse") + hit_shape("rect", hit_amplitude(rect, 1), duration),
                  ("tran", 1e-12, read_time(rect) + MARGIN, 0, STEP)]
    steps.append(("alter", "irect", "pulse") + hit_shape("rect", 0))
    return sources, steps


def same(found, wanted):
    if len(found) != len(wanted):
        return False
    for first, second in zip(found, wanted):
        if isinstance(first, str) or isinstance(second, str):
            if first != second:
                return False
        elif not math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-21):
            return False
    return True


def check_deck_matches_bench(text):
    sources, steps = deck_steps(text)
    wanted_sources, wanted_steps = bench_steps()
    if sorted(sources) != sorted(wanted_sources):
        pytest.fail(f"the deck's sources are {sorted(sources)}, the bench's {sorted(wanted_sources)}")
    for name, found in sources.items():
        if not same(found, wanted_sources[name]):
            pytest.fail(f"source {name} is {found}, the bench's quiet source {wanted_sources[name]}")
    if len(steps) != len(wanted_steps):
        pytest.fail(f"the deck has {len(steps)} alter and tran lines, the bench's runs {len(wanted_steps)}")
    for number, (found, wanted) in enumerate(zip(steps, wanted_steps), 1):
        if not same(found, wanted):
            pytest.fail(f"step {number} of the deck is {found}, the bench's {wanted}")


def check_charge(name, measured, hand):
    error = measured / hand - 1
    print(f"{name}: {measured:.4f} fC, hand {hand:.4f} fC, {error * 100:+.4f} %")
    assert abs(error) <= TOLERANCES[name], f"{name} is {error * 100:+.4f} % off the hand calculation"


# Deck against the bench

def test_deck_shapes_match_the_bench():
    check_deck_matches_bench(DECK.read_text())
    print(f"{DECK.name}: sources, shapes, steps and stop times match the bench")


@pytest.mark.parametrize("old, new", [("3n 50p 50p 500p 1", "3n 50p 500p 50p 1"),
                                      ("11.1111111111m", "22.2222222222m"),
                                      ("tran 1p 13.1n 0 10p", "tran 1p 13.1n 0 20p")])
def test_drifted_deck_refused(old, new):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(pytest.fail.Exception, match="step"):
        check_deck_matches_bench(text.replace(old, new, 1))


def test_deck_without_a_run_refused():
    text = DECK.read_text().replace("tran 1p 13.1n 0 1p\n", "")
    with pytest.raises(pytest.fail.Exception, match="alter and tran lines"):
        check_deck_matches_bench(text)


def test_garbled_deck_number_refused():
    text = DECK.read_text().replace("11.1111111111m", "11.1111111111q")
    with pytest.raises(pytest.fail.Exception, match="cannot read the value '11.1111111111q'"):
        check_deck_matches_bench(text)


# Log reader

GOOD_LOG = "".join(f"{name} = {value:.10e}\n" for name, value in zip(
    FIGURES, (997.8259, 999.9951, 1000.0, 5500.0, 50500.0)))


def test_log_read():
    assert read_charges(GOOD_LOG)["rect_500ps"] == 5500.0


@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_fails(name):
    text = "".join(line + "\n" for line in GOOD_LOG.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(pytest.fail.Exception, match=f"0 lines for {name}"):
        read_charges(text)


def test_repeated_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="2 lines for dexp_at_10ps"):
        read_charges(GOOD_LOG + "dexp_at_10ps = 1.0e+03\n")


@pytest.mark.parametrize("word", ["9.97x+02", "nan", "-9.978259e+02"])
def test_garbled_figure_fails(word):
    with pytest.raises(pytest.fail.Exception, match="dexp_at_10ps"):
        read_charges(GOOD_LOG.replace("9.9782590000e+02", word))


def test_empty_log_fails():
    with pytest.raises(pytest.fail.Exception, match="0 lines"):
        read_charges("")


# Tolerances

@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sense", [1, -1])
def test_charge_just_past_its_tolerance_fails(name, sense):
    hand = hand_charges()[name]
    check_charge(name, hand * (1 + sense * TOLERANCES[name] * 0.99), hand)
    with pytest.raises(AssertionError, match=name):
        check_charge(name, hand * (1 + sense * TOLERANCES[name] * 1.01), hand)


def test_doubled_or_swapped_shape_fails():
    hand = hand_charges()
    with pytest.raises(AssertionError):
        check_charge("dexp_at_10ps", 2 * hand["dexp_at_10ps"], hand["dexp_at_10ps"])

    # A rectangle with its plateau and falling edge swapped
    swapped = RECT_CURRENT * (EDGE_TIME + EDGE_TIME / 2 + 500e-12 / 2) * 1e15
    with pytest.raises(AssertionError):
        check_charge("rect_500ps", swapped, hand["rect_500ps"])


# Simulation

def test_charges_against_the_hand_calculation(tmp_path):
    require_kit()
    log = run_filled(DECK, spice.prepare(tmp_path / "run"), {}, "pulse_charge")
    charges = read_charges(log)
    hand = hand_charges()
    for name in FIGURES:
        check_charge(name, charges[name], hand[name])
