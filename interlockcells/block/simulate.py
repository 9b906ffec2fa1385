import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from interlockcells.tech.errors import TechError
from interlockcells.tech.kit import kit_file

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "block" / "pipeline_tb.v"
CELL_MODELS = ROOT / "cells"
CELL_LIBERTY = ROOT / "lib" / "interlockcells__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "block" / "results" / "sky130hd" / "pipeline" / "base" / "6_final.v"
WORK = ROOT / "build" / "block_sim"
KIT_MODELS = (
    "libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
    "libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
)
KIT_LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP = "pipeline_tb"
TOKENS = 64

# Tokens held while the consumer stalls, in stages 1 and 3. A semi-decoupled controller holds 3.
HELD = 2

# The kit's functional models carry no delays, and UNIT_DELAY gives its flip-flops one. Our cells
# keep their specify delays even then, because at zero delay the grant of the merge would reach
# the first latches' GATE and D in the same time step, and the simulator's event order would
# decide which comes first.
FUNCTIONAL = ("-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TIMING = ("-gspecify", "-ginterconnect", "-DUNIT_DELAY=#1")

# Icarus has no timing checks, so the latches' setup, hold and width limits go unchecked in a
# timed run, and c2rn_1's RESET_B width in every run.
KIT_WARNING = re.compile(r"warning: (Timing checks are not supported|Choosing typ expression)")
MODEL_WARNING = re.compile(r"warning: Timing checks are not supported")
SDF_WARNING = re.compile(r"SDF WARNING: \S+: TIMINGCHECK not supported\.")

PASS = re.compile(r"PASS tokens=(\d+)(?: held=(\d+))?")
FAIL = re.compile(r"FAIL (\S.*)")
FATAL = re.compile(r"FATAL: \S+:\d+: ?")  # vvp's own report after $fatal with no message
SCOPE = re.compile(r"\s+Time: \d+\s+Scope: \S+")
WARNING = re.compile(r"\bwarning\b", re.I)
INSTANCE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_$]*\s+\\(\S+)\s+\(", re.M)
CELL = re.compile(r"^\s*(?!module\b)[A-Za-z_][A-Za-z0-9_$]*\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+\(", re.M)

SDF_SCRIPT = """read_liberty {{{kit}}}
read_liberty {{{cells}}}
read_db {{{odb}}}
read_spef {{{spef}}}
read_sdc {{{sdc}}}
write_sdf -divider . -include_typ -digits 4 {{{sdf}}}
"""


def expected_warning(line: str, kit_folder: str, timed: bool) -> bool:
    """A warning about the timing checks that Icarus leaves out, of our models or, timed, the kit's."""
    if line.startswith(kit_folder):
        return timed and bool(KIT_WARNING.search(line))
    return line.startswith(str(CELL_MODELS)) and bool(MODEL_WARNING.search(line))


class SimulationError(RuntimeError):
    """A testbench run that could not be compiled, run or read."""


@dataclass(frozen=True)
class Verdict:
    passed: bool
    tokens: int | None
    reason: str | None
    line: str
    held: int | None = None


# VERDICT
def final_line(output: str) -> str:
    """Last line the testbench printed, with vvp's own $fatal report taken off."""
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    if len(lines) >= 2 and FATAL.fullmatch(lines[-2]) and SCOPE.fullmatch(lines[-1]):
        lines = lines[:-2]
    if not lines:
        raise SimulationError("no output, so no final PASS or FAIL line")
    return lines[-1]


def read_verdict(output: str, status: int, tokens: int = TOKENS, held: int | None = None) -> Verdict:
    """Verdict of one vvp run from its output and exit status.

    A stall run, one with `held`, must count exactly that many held tokens on its PASS line,
    and a run without must count none.
    """
    if status < 0 or status > 1:
        raise SimulationError(f"vvp crashed with exit status {status}")
    line = final_line(output)
    if not line.startswith(("PASS", "FAIL")):
        raise SimulationError(f"no final PASS or FAIL line, the last line is {line!r}")

    passed = PASS.fullmatch(line)
    failed = FAIL.fullmatch(line)
    if not passed and not failed:
        raise SimulationError(f"cannot read the final line {line!r}")
    if bool(passed) != (status == 0):
        raise SimulationError(f"vvp exit status {status} contradicts the final line {line!r}")
    if passed:
        count = int(passed.group(1))
        if count != tokens:
            raise SimulationError(f"final line {line!r} counts {count} tokens, not {tokens}")
        if held is None and passed.group(2) is not None:
            raise SimulationError(f"final line {line!r} of a run without a stall counts held tokens")
        if held is not None and passed.group(2) is None:
            raise SimulationError(f"final line {line!r} of a stall run has no held count")
        if held is not None and int(passed.group(2)) != held:
            raise SimulationError(f"final line {line!r} counts {passed.group(2)} held tokens, not {held}")
        return Verdict(True, count, None, line, held)
    return Verdict(False, None, failed.group(1), line)


# SDF
def _kit(path: str) -> Path:
    try:
        return kit_file(path)
    except TechError as error:
        raise SimulationError(str(error)) from None


def write_sdf(odb: Path, spef: Path, sdc: Path, sdf: Path) -> Path:
    """Write routed delays at the tt corner with OpenROAD's STA; its log goes next to the SDF."""
    if shutil.which("openroad") is None:
        raise SimulationError("openroad is not on PATH")
    for path in (odb, spef, sdc, CELL_LIBERTY):
        if not path.is_file():
            raise SimulationError(f"not found: {path}")
    sdf.parent.mkdir(parents=True, exist_ok=True)
    sdf.unlink(missing_ok=True)
    script = sdf.with_suffix(".tcl")
    script.write_text(SDF_SCRIPT.format(kit=_kit(KIT_LIBERTY), cells=CELL_LIBERTY, odb=odb.resolve(),
                                        spef=spef.resolve(), sdc=sdc.resolve(), sdf=sdf.resolve()))
    done = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(script)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = sdf.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"\[(ERROR|WARNING)\b", line)]
    if done.returncode != 0 or problems or not sdf.is_file() or sdf.stat().st_size == 0:
        first = problems[0] if problems else f"exit status {done.returncode}"
        raise SimulationError(f"openroad did not write {sdf}: {first}; see {log}")
    return sdf


def plain_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _sdf_instance(name: str) -> str:
    return plain_name(re.sub(r"\\(.)", r"\1", name))


def _sdf_pin(path: str) -> str:
    """An INTERCONNECT end, instance.pin or a port, with the instance made plain."""
    pin = re.fullmatch(r"(.*[^\\])\.([^.]+)", path)
    return f"{_sdf_instance(pin[1])}.{pin[2]}" if pin else path


def plain_names(netlist: str, sdf: str) -> tuple[str, str]:
    """Netlist and SDF with every escaped instance name made a plain identifier.

    Icarus splits an SDF instance path at every dot, escaped or not, so a flattened
    name such as lanes[0].byte_lane.stage_1.controller would never be found.
    """
    names = [match[1] for match in INSTANCE.finditer(netlist)]
    plain = {plain_name(name) for name in names}
    rest = re.sub(r"\\\S+", " ", INSTANCE.sub("", netlist))
    if len(plain) != len(names) or plain & set(re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", rest)):
        raise SimulationError("plain instance names would collide in the netlist")
    netlist = INSTANCE.sub(lambda match: match[0].replace("\\" + match[1], plain_name(match[1]), 1), netlist)

    # VOLTAGE and TEMPERATURE carry no typical value, which vvp reports as an SDF error.
    sdf = re.sub(r"^\s*\((VOLTAGE|TEMPERATURE) .*\n", "", sdf, flags=re.M)
    sdf = re.sub(r"\(INSTANCE (\S+)\)", lambda match: f"(INSTANCE {_sdf_instance(match[1])})", sdf)
    return netlist, re.sub(r"\(INTERCONNECT (\S+) (\S+) ",
                           lambda match: f"(INTERCONNECT {_sdf_pin(match[1])} {_sdf_pin(match[2])} ", sdf)


# SIMULATION
def simulate(netlist: Path, work: Path, reset: bool = True, tokens: int = TOKENS, sdf: Path | None = None,
             held: int | None = None) -> Verdict:
    """Compile the testbench around a netlist with iverilog, then run it with vvp in `work`.

    Without an SDF the kit's functional models are used, with zero delay, and our cells keep
    the delays of their specify blocks. With one, the kit's timing models take its routed
    delays. With `held` the consumer stalls at the first token and at the middle one, and the
    block must take exactly `held` tokens each time, before it answers after random waits.
    """
    if tokens < 2:
        raise SimulationError(f"{tokens} tokens, at least 1 for each channel is needed")
    if held is not None and (held < 1 or tokens <= 2 * held):
        raise SimulationError(f"a stall run needs at least 1 held token and more than twice as many tokens, "
                              f"not {held} and {tokens}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    for path in (netlist, TESTBENCH, *([sdf] if sdf else [])):
        if not path.is_file():
            raise SimulationError(f"not found: {path}")
    cells = sorted(CELL_MODELS.glob("*.v"))
    if not cells:
        raise SimulationError(f"no cell models in {CELL_MODELS}")
    kit = [_kit(path) for path in KIT_MODELS]
    work.mkdir(parents=True, exist_ok=True)

    # TIMED COPIES
    options, plusargs = FUNCTIONAL, [] if reset else ["+no_reset"]
    if sdf:
        text, delays = plain_names(netlist.read_text(), sdf.read_text())
        instances, annotated = len(CELL.findall(text)), len(re.findall(r"\(INSTANCE \S+\)", delays))
        if annotated != instances:
            raise SimulationError(f"{sdf} has delays for {annotated} instances, the netlist has {instances}")
        netlist = work / "netlist.v"
        netlist.write_text(text)
        (work / "delays.sdf").write_text(delays)
        options = TIMING
        plusargs.append("+sdf=delays.sdf")

    # COMPILE
    compiled = work / f"{TOP}.vvp"
    compiled.unlink(missing_ok=True)
    sources = [*kit, *cells, netlist.resolve(), TESTBENCH]
    stall = [] if held is None else [f"-P{TOP}.STALL=1", f"-P{TOP}.HELD={held}"]
    command = ["iverilog", "-g2012", *options, "-s", TOP, f"-P{TOP}.TOKENS={tokens}", *stall, "-o", str(compiled)]
    done = subprocess.run([*command, *map(str, sources)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    messages = (done.stderr + done.stdout).splitlines()
    log = work / "compile.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.is_file():
        first = next((line for line in messages if line.strip()), "no message")
        raise SimulationError(f"iverilog exited with {done.returncode}: {first}; see {log}")

    # A width mismatch or an implicit net in a netlist is only a warning to iverilog.
    warnings = [line for line in messages if WARNING.search(line)
                and not expected_warning(line, str(kit[-1].parent), sdf is not None)]
    if warnings:
        raise SimulationError(f"iverilog warned {len(warnings)} times, first: {warnings[0]}; see {log}")

    # RUN
    run = subprocess.run(["vvp", "-n", compiled.name, *plusargs], cwd=work, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = work / "run.log"
    log.write_text(run.stdout + run.stderr)
    reports = [line for line in run.stdout.splitlines() if line.startswith("SDF ") and not SDF_WARNING.fullmatch(line)]
    if run.stderr.strip() or reports:
        first = (run.stderr.strip().splitlines() or reports)[0]
        raise SimulationError(f"vvp reported: {first}; see {log}")
    try:
        return read_verdict(run.stdout, run.returncode, tokens, held)
    except SimulationError as error:
        raise SimulationError(f"{error}; see {log}") from None


def main() -> None:
    parser = argparse.ArgumentParser(description="Run the pipeline block's token testbench on a netlist.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="default: the routed 6_final.v")
    parser.add_argument("--no-reset", action="store_true", help="hold RESET_B inactive, which must fail")
    parser.add_argument("--timing", action="store_true",
                        help="routed tt delays from the .odb, .spef and .sdc next to the netlist")
    parser.add_argument("--work", type=Path, help="default: a folder in build/block_sim")
    parser.add_argument("--tokens", type=int, default=TOKENS)
    parser.add_argument("--stall", action="store_true",
                        help=f"the consumer stalls, then answers after random waits; the block must hold {HELD} tokens")
    parser.add_argument("--expect", choices=("pass", "fail"),
                        help="verdict that exits 0; default fail with --no-reset, else pass")
    arguments = parser.parse_args()

    folder = ("timing_" if arguments.timing else "") + ("no_reset" if arguments.no_reset else "reset")
    folder += "_stall" if arguments.stall else ""
    work = arguments.work or WORK / folder
    expect = arguments.expect or ("fail" if arguments.no_reset else "pass")
    try:
        sdf = None
        if arguments.timing:
            netlist = arguments.netlist
            sdf = write_sdf(netlist.with_suffix(".odb"), netlist.with_suffix(".spef"), netlist.with_suffix(".sdc"),
                            work / "pipeline_tt.sdf")
        verdict = simulate(arguments.netlist, work, not arguments.no_reset, arguments.tokens, sdf,
                           HELD if arguments.stall else None)
    except SimulationError as error:
        print(f"block simulation: error: {error}", file=sys.stderr)
        sys.exit(2)

    expected = verdict.passed == (expect == "pass")
    print(f"block simulation: {verdict.line} ({'as expected' if expected else expect.upper() + ' expected'})")
    sys.exit(0 if expected else 1)


if __name__ == "__main__":
    main()
