"""OpenSTA sessions: the derates of a fresh Liberty, and the slow-input guard over its timed paths."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import files

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "sta"
SESSION = "session.tcl"
LOG = "sta.log"
FINDINGS = "slow_inputs.txt"

# Paths per group and per endpoint that the guard inspects
PATHS = 1000

# A session takes a second or two; a count of steps cannot bound an outside tool, so this
# only keeps a hung OpenSTA from holding CI for ever.
HANG_SECONDS = 300


class StaError(RuntimeError):
    """OpenSTA is missing, stops, warns or reports an error; the message quotes its lines."""


def sta_command() -> str:
    return os.environ.get("ARBTI_STA", "sta")


def tcl_word(value) -> str:
    """A path or name as one braced Tcl word."""
    text = str(value)
    if re.search(r"[{}\\\n]", text):
        raise StaError(f"'{text}' holds a brace, backslash or line break and cannot go into a Tcl script")
    return "{" + text + "}"


def run(script: str, folder: Path) -> str:
    """Run one OpenSTA session on the script; its output, or StaError on any warning or error."""
    command = sta_command()
    if shutil.which(command) is None:
        raise StaError(f"OpenSTA not found: '{command}' is not on PATH")

    folder = Path(folder)
    files.replace_text(folder / SESSION, script.rstrip("\n") + "\n")
    try:
        done = subprocess.run([command, "-no_init", "-no_splash", "-exit", SESSION], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise StaError(f"{folder / SESSION}: OpenSTA did not finish within {HANG_SECONDS} s") from None
    output = done.stdout + done.stderr
    files.replace_text(folder / LOG, output)

    problems = [line.strip() for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    if done.returncode != 0 or problems:
        said = "\n".join(problems[:12] or output.splitlines()[-8:] or ["(no output)"])
        raise StaError(f"{folder / SESSION}: OpenSTA failed (exit {done.returncode}); it said:\n{said}")
    return output


COUNT = re.compile(r"^derates applied: (\d+)$")


def read_sdc(liberty: Path, sdc: Path | None, folder: Path) -> int:
    """Read a Liberty, and the SDC of its late cell derates when one is given, in a session of their
    own, and return the number of derates applied (0 without an SDC).

    Any line that OpenSTA prints besides the count refuses the files, whatever it says.
    """
    script = [
        f"source {tcl_word(SCRIPTS / 'read_sdc.tcl')}",
        f"arbti_read_liberty {tcl_word(Path(liberty).resolve())}",
    ]
    if sdc is not None:
        script.append(f"puts \"derates applied: [arbti_read_derates {tcl_word(Path(sdc).resolve())}]\"")
    output = run("\n".join(script), folder)
    read = Path(liberty).name + (f" and {Path(sdc).name}" if sdc is not None else "")

    # A clean read prints the count and nothing else
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    counts = [match.group(1) for line in lines if (match := COUNT.match(line))]
    said = [line for line in lines if not COUNT.match(line)]
    if said:
        raise StaError(f"{Path(folder) / SESSION}: OpenSTA printed more than the count while it read {read};"
                       " it said:\n" + "\n".join(said[:12]))
    if sdc is None:
        if counts:
            raise StaError(f"{Path(folder) / SESSION}: OpenSTA gave a count of derates for {read} alone")
        return 0
    if len(counts) != 1:
        raise StaError(f"{Path(sdc).name}: OpenSTA gave {len(counts)} counts of the derates applied, not one")
    return int(counts[0])


def timing_script(liberty: Path, sdc: Path, verilog: Path, top: str, constraints: Path) -> str:
    """A session that times the design with the fresh Liberty and its derates, the guard sourced."""
    return "\n".join([
        f"source {tcl_word(SCRIPTS / 'read_sdc.tcl')}",
        f"source {tcl_word(SCRIPTS / 'slow_inputs.tcl')}",
        f"arbti_read_liberty {tcl_word(Path(liberty).resolve())}",
        f"read_verilog {tcl_word(Path(verilog).resolve())}",
        f"link_design {tcl_word(top)}",
        f"source {tcl_word(Path(constraints).resolve())}",
        # After link_design, which drops the derates read before it
        f"arbti_read_derates {tcl_word(Path(sdc).resolve())}",
    ])


def slow_inputs(liberty: Path, sdc: Path, verilog: Path, top: str, constraints: Path, folder: Path,
                paths: int = PATHS) -> list[str]:
    """One line per cell arc whose input slew exceeds its fresh delay, naming its path, which must
    then be timed with the aged Liberty; none when every arc holds."""
    folder = Path(folder)
    findings = folder / FINDINGS
    files.remove([findings])
    script = "\n".join([
        timing_script(liberty, sdc, verilog, top, constraints),
        f"set found [arbti_slow_input_arcs {int(paths)}]",
        f"set channel [open {tcl_word(findings.resolve())} w]",
        "foreach line $found {",
        "    puts $channel $line",
        "}",
        "close $channel",
    ])
    run(script, folder)
    if not findings.is_file():
        raise StaError(f"{findings}: the guard wrote no findings")
    return findings.read_text().splitlines()
