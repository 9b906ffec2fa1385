from pathlib import Path

import pytest

from interlockcells.tech.modelcheck import (
    CORNERS,
    NetlistError,
    Size,
    collect_sizes,
    run_operating_points,
)

ROOT = Path(__file__).resolve().parents[1]


def _report(results):
    return "\n".join(
        f"{result.size.device} W={result.size.w} L={result.size.l} {result.corner} {result.temperature:g} C: "
        + (f"{result.current:.3e} A" if result.passed else "; ".join(result.problems))
        for result in results
    )


# OPERATING POINTS
# One ngspice process a corner runs every cell size, and the tt one the good sizes too.
# A size without a model stops the whole run, so each bad size has a process of its own.

GOOD = (Size("nfet_01v8", 0.42, 0.15), Size("pfet_01v8_hvt", 0.42, 0.15))
BAD_WIDTH = Size("nfet_01v8", 0.36, 0.15)  # no model at tt
BAD_LENGTH = Size("pfet_01v8_hvt", 0.42, 7.0)  # stops at ss


def cell_sizes():
    paths = sorted((ROOT / "cells").glob("*.cdl"))
    if not paths:
        pytest.fail("no cells/*.cdl to check")
    sizes = collect_sizes(paths)
    if not sizes:
        pytest.fail("no kit FETs in cells/*.cdl")
    return sizes


@pytest.fixture(scope="module")
def operating_points():
    results = {}
    for corner, temperature in CORNERS:
        sizes = sorted(set(cell_sizes()) | (set(GOOD) if corner == "tt" else set()))
        results[corner] = {result.size: result for result in run_operating_points(sizes, corner, temperature)}
    return results


# CELL SCHEMATICS

@pytest.mark.parametrize("corner, temperature", CORNERS)
def test_every_cell_size_has_a_model(operating_points, corner, temperature):
    sizes = cell_sizes()
    results = [operating_points[corner][size] for size in sorted(sizes)]
    print(_report(results))
    failed = [result for result in results if not result.passed]
    assert not failed, _report(failed) + "\nused at: " + "; ".join(
        where for result in failed for where in sizes[result.size]
    )


# COLLECTOR

def test_collector_reads_every_form(cases):
    sizes = collect_sizes([cases / "models" / "sizes.cdl"])
    assert sizes.keys() == {
        Size("nfet_01v8", 0.42, 0.15),
        Size("pfet_01v8_hvt", 0.55, 0.15),
        Size("pfet_01v8_hvt", 1.0, 0.15),
    }
    assert len(sizes[Size("nfet_01v8", 0.42, 0.15)]) == 2


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_value.cdl", "is not a size in um"),
        ("missing_length.cdl", "has no l="),
        ("unknown_model.cdl", "no model limits"),
    ],
)
def test_garbled_cdl_fails(cases, name, message):
    with pytest.raises(NetlistError, match=message):
        collect_sizes([cases / "models" / name])


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing.cdl"):
        collect_sizes([tmp_path / "missing.cdl"])


# RUNNER

def test_known_bad_width_is_reported():
    results = {result.size: result for result in run_operating_points([GOOD[0], BAD_WIDTH], "tt", 25.0)}
    assert not results[BAD_WIDTH].passed
    assert any("could not find a valid modelname" in problem for problem in results[BAD_WIDTH].problems)


def test_known_bad_length_is_reported_at_ss():
    (result,) = run_operating_points([BAD_LENGTH], "ss", 100.0)
    assert not result.passed
    assert any("Pclm" in problem for problem in result.problems)


def test_good_sizes_pass_and_conduct(operating_points):
    results = [operating_points["tt"][size] for size in GOOD]
    assert all(result.passed for result in results), _report(results)
    assert results[0].current < 0 < results[1].current  # into the nfet's drain, out of the pfet's


def test_unknown_corner_fails():
    (result,) = run_operating_points([Size("nfet_01v8", 0.42, 0.15)], "nokit", 25.0)
    assert not result.passed


# SOLVER OPTIONS

def test_gmin_matches_the_signoff_configuration():
    import tomllib

    from interlockcells.tech.modelcheck import GMIN_OPTION

    configuration = tomllib.loads((ROOT / "signoff" / "interlockcells.toml").read_text())
    assert GMIN_OPTION in configuration["spice"]["options"].split()
