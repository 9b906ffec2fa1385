import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from interlockcells.block import simulate as runner
from interlockcells.block.simulate import (CELL_MODELS, HELD, NETLIST, ROOT, SimulationError, expected_warning,
                                           plain_names, read_verdict, simulate, write_sdf)


def routed() -> Path:
    assert NETLIST.is_file(), f"routed netlist missing: {NETLIST} (make block)"
    return NETLIST


def patched(source: Path, cases: Path, tmp_path: Path, name: str) -> Path:
    """Copy of a netlist with one deliberate bug patched in."""
    assert shutil.which("patch"), "patch is not on PATH"
    netlist = tmp_path / source.name
    shutil.copy(source, netlist)
    done = subprocess.run(
        ["patch", "--batch", "--forward", "--no-backup-if-mismatch", "-p1", "-d", str(tmp_path),
         "-i", str(cases / "block_sim" / name)],
        capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    assert netlist.read_text() != source.read_text()
    return netlist


def planted(cases: Path, tmp_path: Path, name: str) -> Path:
    """Copy of the routed netlist with one deliberate bug patched in."""
    return patched(routed(), cases, tmp_path, name)


# ROUTED BLOCK
def test_routed_netlist_passes(tmp_path):
    verdict = simulate(routed(), tmp_path)
    assert verdict.passed, verdict.line
    assert verdict.tokens == runner.TOKENS


def test_routed_netlist_fails_without_reset(tmp_path):
    verdict = simulate(routed(), tmp_path, reset=False)
    assert not verdict.passed
    assert re.match(r"x on |stall", verdict.reason), verdict.line


def test_pre_route_netlist_passes(tmp_path):
    verdict = simulate(ROOT / "block" / "pipeline.v", tmp_path)
    assert verdict.passed, verdict.line

    # Both channels send half the tokens, and each must have waited on the other.
    served = re.search(r"^channels a=(\d+) b=(\d+) overlaps a=(\d+) b=(\d+) contended=(\d+) most passed over=(\d+)$",
                       (tmp_path / "run.log").read_text(), re.M)
    assert served, "no channels line in the run log"
    a, b, overlaps_a, overlaps_b, contended, passed = map(int, served.groups())
    assert (a, b) == (runner.TOKENS // 2, runner.TOKENS // 2)
    assert min(overlaps_a, overlaps_b, contended) > 0
    assert passed == 1


def test_pre_route_netlist_fails_without_reset(tmp_path):
    assert not simulate(ROOT / "block" / "pipeline.v", tmp_path, reset=False).passed


# MERGE
@pytest.mark.parametrize("patch, reason", [
    ("merge_hold_cut.patch", r"out of order: token \d+ of channel B arrived in place of token \d+ of channel B"),
    ("merge_acknowledge_crossed.patch", r"ROUT rose for token 0, but only 0 tokens were acknowledged"),
    ("merge_steer_crossed.patch", r"out of order: token 0 of channel B arrived in place of token 0 of channel A"),
])
def test_planted_merge_bug_fails(cases, tmp_path, patch, reason):
    verdict = simulate(patched(ROOT / "block" / "pipeline.v", cases, tmp_path, patch), tmp_path / "work")
    assert not verdict.passed
    assert re.match(reason, verdict.reason), verdict.line


def test_single_token_fails(tmp_path):
    with pytest.raises(SimulationError, match="at least 1 for each channel"):
        simulate(ROOT / "block" / "pipeline.v", tmp_path, tokens=1)


# STALLED CONSUMER
def test_routed_netlist_holds_tokens(tmp_path):
    verdict = simulate(routed(), tmp_path, held=HELD)
    assert verdict.passed, verdict.line
    assert verdict.held == HELD


def test_pre_route_netlist_holds_tokens(tmp_path):
    verdict = simulate(ROOT / "block" / "pipeline.v", tmp_path, held=HELD)
    assert verdict.passed, verdict.line


@pytest.mark.parametrize("held", [HELD - 1, HELD + 1])
def test_other_held_count_fails(tmp_path, held):
    verdict = simulate(routed(), tmp_path, held=held)
    assert not verdict.passed
    assert verdict.reason == f"held count {HELD} while the consumer stalled at token 0, want {held}"


@pytest.mark.parametrize("held, tokens", [(0, 64), (2, 4)])
def test_stall_run_without_room_fails(tmp_path, held, tokens):
    with pytest.raises(SimulationError, match="a stall run needs"):
        simulate(routed(), tmp_path, tokens=tokens, held=held)


# PLANTED BUGS
@pytest.mark.parametrize("patch, reason", [
    ("dout_bits_swapped.patch", r"wrong token|out of order"),
    ("delay_chain_open.patch", r"x on |stall"),
    ("ack_join_tied_low.patch", r"ROUT rose for token 0, but only 0 tokens were acknowledged"),
])
def test_planted_bug_fails(cases, tmp_path, patch, reason):
    verdict = simulate(planted(cases, tmp_path, patch), tmp_path / "work")
    assert not verdict.passed
    assert re.match(reason, verdict.reason), verdict.line


@pytest.mark.parametrize("patch, reason", [
    ("dout_bits_swapped.patch", r"wrong token|out of order"),
    ("delay_chain_open.patch", r"x on |stall"),
    ("ack_join_tied_low.patch", r"ROUT rose for token 0, but only 0 tokens were acknowledged"),
    ("delay_crossed_lanes.patch", rf"held count {HELD - 1} while the consumer stalled at token 0, want {HELD}"),
])
def test_planted_bug_fails_with_stalled_consumer(cases, tmp_path, patch, reason):
    verdict = simulate(planted(cases, tmp_path, patch), tmp_path / "work", held=HELD)
    assert not verdict.passed
    assert re.match(reason, verdict.reason), verdict.line


# The crossed delay only slows lane 3 down while the consumer answers at once, so the immediate
# run must still pass it. Only the stall run sees the missing held token.
def test_crossed_delay_passes_immediate_consumer(cases, tmp_path):
    verdict = simulate(planted(cases, tmp_path, "delay_crossed_lanes.patch"), tmp_path / "work")
    assert verdict.passed, verdict.line


# ROUTED DELAYS
@pytest.fixture(scope="module")
def routed_sdf(tmp_path_factory) -> Path:
    netlist = routed()
    sdf = tmp_path_factory.mktemp("sdf") / "pipeline_tt.sdf"
    return write_sdf(netlist.with_suffix(".odb"), netlist.with_suffix(".spef"), netlist.with_suffix(".sdc"), sdf)


def short_matched_delays(sdf: str) -> str:
    """Deliberate test bug: every dlygate4sd3_1 of the matched delays switches in 10 ps."""
    short, count = re.subn(r'(\(CELLTYPE "sky130_fd_sc_hd__dlygate4sd3_1"\).*?\(IOPATH A X )\([^)]*\) \([^)]*\)',
                           r"\1(0.010:0.010:0.010) (0.010:0.010:0.010)", sdf, flags=re.S)
    assert count == 36
    return short


def test_routed_netlist_passes_with_routed_delays(routed_sdf, tmp_path):
    verdict = simulate(routed(), tmp_path, sdf=routed_sdf)
    assert verdict.passed, verdict.line


def test_routed_netlist_holds_tokens_with_routed_delays(routed_sdf, tmp_path):
    verdict = simulate(routed(), tmp_path, sdf=routed_sdf, held=HELD)
    assert verdict.passed, verdict.line
    assert verdict.held == HELD


def test_routed_netlist_fails_without_reset_with_routed_delays(routed_sdf, tmp_path):
    verdict = simulate(routed(), tmp_path, reset=False, sdf=routed_sdf)
    assert not verdict.passed
    assert re.match(r"x on |stall", verdict.reason), verdict.line


def slow_datapath(sdf: str) -> str:
    """Deliberate test bug: every xor2_1 of the chi datapath takes 3 ns, longer than a matched delay."""
    cells = sdf.split("\n (CELL")
    count = 0
    for index, cell in enumerate(cells):
        if '(CELLTYPE "sky130_fd_sc_hd__xor2_1")' in cell:
            cells[index], found = re.subn(r"(\(IOPATH [AB] X )\([^)]*\) \([^)]*\)", r"\1(3.0:3.0:3.0) (3.0:3.0:3.0)", cell)
            assert found == 4
            count += 1
    assert count == 96
    return "\n (CELL".join(cells)


def assert_bundling_caught(routed_sdf: Path, tmp_path: Path, planted_bug) -> None:
    sdf = tmp_path / "planted.sdf"
    sdf.write_text(planted_bug(routed_sdf.read_text()))
    verdict = simulate(routed(), tmp_path / "work", sdf=sdf)
    assert not verdict.passed
    assert re.match(r"x on DOUT|wrong token|out of order", verdict.reason), verdict.line


# Launch and admit put two c2p_1 delays into every request, and with them a matched delay of
# buf_2 alone still outlasts the datapath, so this planted bug no longer breaks a token. The
# case stays as a listed miss (signoff/pending, library:miss:block_short_matched_delays).
@pytest.mark.xfail(strict=True, reason="request path without dlygates still outlasts the datapath")
def test_short_matched_delays_fail(routed_sdf, tmp_path):
    assert_bundling_caught(routed_sdf, tmp_path, short_matched_delays)


def test_slow_datapath_fails(routed_sdf, tmp_path):
    assert_bundling_caught(routed_sdf, tmp_path, slow_datapath)


def test_delays_of_another_netlist_fail(cases, routed_sdf, tmp_path):
    with pytest.raises(SimulationError, match="vvp reported"):
        simulate(planted(cases, tmp_path, "delay_chain_open.patch"), tmp_path / "work", sdf=routed_sdf)


def test_missing_delays_fail(routed_sdf, tmp_path):
    sdf = tmp_path / "partial.sdf"
    cells = routed_sdf.read_text().split("\n (CELL")
    sdf.write_text("\n (CELL".join(cells[:4]) + "\n)\n")
    with pytest.raises(SimulationError, match=r"has delays for 2 instances, the netlist has \d+"):
        simulate(routed(), tmp_path / "work", sdf=sdf)


def test_plain_names():
    netlist = " c2_1 \\ack_join.join_low  (.A(\\lanes[0].byte_lane.ack_in ),\n    .Y(\\ack_join.low ));\n"
    sdf = ("(VOLTAGE 1.800::1.800)\n  (INSTANCE ack_join\\.join_low)\n"
           "    (INTERCONNECT RIN lanes\\[0\\]\\.byte_lane\\.stage_1\\.request_reset.A (0.05:0.05:0.05))\n")
    netlist, sdf = plain_names(netlist, sdf)
    assert netlist.startswith(" c2_1 ack_join_join_low  (.A(\\lanes[0].byte_lane.ack_in ),")
    assert sdf == ("  (INSTANCE ack_join_join_low)\n"
                   "    (INTERCONNECT RIN lanes_0__byte_lane_stage_1_request_reset.A (0.05:0.05:0.05))\n")


def test_colliding_plain_names_fail():
    netlist = " c2_1 \\join.low  (.Y(join_low));\n"
    with pytest.raises(SimulationError, match="collide"):
        plain_names(netlist, "")


# FINAL LINE
def test_pass_line(cases):
    verdict = read_verdict((cases / "block_sim" / "pass.log").read_text(), 0)
    assert verdict.passed and verdict.tokens == 64


def test_stall_pass_line(cases):
    verdict = read_verdict((cases / "block_sim" / "stall_pass.log").read_text(), 0, held=2)
    assert verdict.passed and verdict.tokens == 64 and verdict.held == 2


def test_stall_fail_line(cases):
    verdict = read_verdict((cases / "block_sim" / "stall_fail.log").read_text(), 1, held=2)
    assert not verdict.passed
    assert verdict.reason.startswith("held count 1 ")


# The stall cases were written for a block that holds 2 tokens.
@pytest.mark.parametrize("case, message", [
    ("stall_no_count.log", "has no held count"),
    ("stall_garbled.log", "cannot read the final line"),
    ("stall_one_short.log", "counts 1 held tokens, not 2"),
    ("stall_one_over.log", "counts 3 held tokens, not 2"),
])
def test_bad_stall_line_fails(cases, case, message):
    with pytest.raises(SimulationError, match=message):
        read_verdict((cases / "block_sim" / case).read_text(), 0, held=2)


def test_held_count_without_stall_fails(cases):
    with pytest.raises(SimulationError, match="without a stall counts held tokens"):
        read_verdict((cases / "block_sim" / "stall_pass.log").read_text(), 0)


def test_fail_line_under_fatal_report(cases):
    verdict = read_verdict((cases / "block_sim" / "fail.log").read_text(), 1)
    assert not verdict.passed
    assert verdict.reason.startswith("wrong token 1:")


@pytest.mark.parametrize("case, status, message", [
    ("no_final_line.log", 0, "no final PASS or FAIL line"),
    ("garbled.log", 0, "cannot read the final line"),
    ("no_reason.log", 1, "cannot read the final line"),
])
def test_bad_final_line_fails(cases, case, status, message):
    with pytest.raises(SimulationError, match=message):
        read_verdict((cases / "block_sim" / case).read_text(), status)


@pytest.mark.parametrize("output, status, message", [
    ("", 0, "no output"),
    ("PASS tokens=64\nVCD info: done\n", 0, "no final PASS or FAIL line"),
    ("PASS tokens=64 ok\n", 0, "cannot read the final line"),
    ("PASS tokens=63\n", 0, "counts 63 tokens, not 64"),
    ("PASS tokens=64\n", 1, "contradicts"),
    ("FAIL stall: AIN=0, not 1, after 100000 steps at token 0\n", 0, "contradicts"),
    ("PASS tokens=64\n", -11, "crashed"),
    ("FAIL x on DOUT=xxxxxxxx at token 0\n", 2, "crashed"),
])
def test_bad_run_fails(output, status, message):
    with pytest.raises(SimulationError, match=message):
        read_verdict(output, status)


# TOOLS
def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog is not on PATH"):
        simulate(ROOT / "block" / "pipeline.v", tmp_path / "work")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found: "):
        simulate(tmp_path / "6_final.v", tmp_path / "work")


def test_compile_error_fails(tmp_path):
    netlist = tmp_path / "broken.v"
    netlist.write_text("module pipeline (input RESET_B;\nendmodule\n")
    with pytest.raises(SimulationError, match="iverilog exited with"):
        simulate(netlist, tmp_path / "work")


def test_compile_warning_fails(tmp_path):
    netlist = tmp_path / "narrow.v"
    text = (ROOT / "block" / "pipeline.v").read_text()
    assert ".data_in(data[8 * lane +: 8])" in text
    netlist.write_text(text.replace(".data_in(data[8 * lane +: 8])", ".data_in(data[8 * lane +: 4])"))
    with pytest.raises(SimulationError, match="iverilog warned"):
        simulate(netlist, tmp_path / "work")


@pytest.mark.parametrize("line, timed, expected", [
    ("{kit}/sky130_fd_sc_hd.v:9: warning: Timing checks are not supported.", True, True),
    ("{kit}/sky130_fd_sc_hd.v:9: warning: Choosing typ expression.", True, True),
    ("{cells}/c2rn_1.v:45: warning: Timing checks are not supported.", True, True),
    ("{cells}/c2rn_1.v:45: warning: Timing checks are not supported.", False, True),
    ("{kit}/sky130_fd_sc_hd.v:9: warning: Timing checks are not supported.", False, False),
    ("{cells}/c2rn_1.v:45: warning: Choosing typ expression.", True, False),
    ("{cells}/c2rn_1.v:12: warning: Port 3 (Y) of c2rn_1 expects 1 bits, got 2.", True, False),
    ("build/block/netlist.v:3: warning: Timing checks are not supported.", True, False),
])
def test_only_skipped_timing_checks_are_expected(line, timed, expected):
    kit = "/opt/kit/models"
    text = line.format(kit=kit, cells=CELL_MODELS)
    assert expected_warning(text, kit, timed) is expected


def test_vvp_crash_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    vvp = tools / "vvp"
    vvp.write_text("#!/bin/sh\nkill -SEGV $$\n")
    vvp.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    with pytest.raises(SimulationError, match="vvp crashed"):
        simulate(ROOT / "block" / "pipeline.v", tmp_path / "work")


# COMMAND LINE
@pytest.mark.parametrize("options, status, verdict", [
    ([], 0, "PASS tokens=64 (as expected)"),
    (["--no-reset"], 0, "FAIL x on AIN_A=x AIN_B=x ROUT=x before the first token (as expected)"),
    (["--expect", "fail"], 1, "PASS tokens=64 (FAIL expected)"),
    (["--stall"], 0, f"PASS tokens=64 held={HELD} (as expected)"),
])
def test_command_line(tmp_path, monkeypatch, capsys, options, status, verdict):
    arguments = ["simulate", "--netlist", str(routed()), "--work", str(tmp_path), *options]
    monkeypatch.setattr(sys, "argv", arguments)
    with pytest.raises(SystemExit) as stop:
        runner.main()
    assert stop.value.code == status
    assert capsys.readouterr().out.strip() == f"block simulation: {verdict}"


def test_command_line_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["simulate", "--netlist", str(tmp_path / "none.v"), "--work", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        runner.main()
    assert stop.value.code == 2
    assert "not found: " in capsys.readouterr().err
