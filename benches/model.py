import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# The bench's cell list gives the leaf blocks, the column extracted; the levels above them are the project's SPICE.
SUPPLIED = [ROOT / "spice/column.spice"]
BLOCKS = {"decoder": ROOT / "spice/decoder.spice", "darsa_core": ROOT / "spice/darsa_core.spice"}
READ_FIGURES = ["clk_wl_ns", "wl_sae_ns", "sae_q_ns", "bitline_mv", "q_end"]
WRITE_FIGURES = ["write_ns", "nbl_mv", "cell_end"]

# ngspice goes on after most of these, with a stale or missing value.
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                         r"undefined parameter|unable to open|is not a valid|too (few|many) parameters|"
                         r"ic on non-existent node|\bfailed\b|can't evaluate", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
BANNER = re.compile(r"darsa_model: corner (\S+), access ([-\d.]+) ns \(clock to wordline ([-\d.]+), wordline to SAE "
                    r"([-\d.]+), SAE to Q ([-\d.]+)\), write ([-\d.]+) ns, NBL ([-\d.]+) mV")


class BenchError(Exception):
    pass


# PARSING

def figures(text, names):
    """The value of each name printed as 'name = number' exactly once in text."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise BenchError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not finite: {line.strip()}")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def spice_errors(text):
    return [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]


def banner(text):
    """The figures that the model prints at time 0."""
    lines = [match for match in map(BANNER.search, text.splitlines()) if match]
    if len(lines) != 1:
        raise BenchError(f"the model printed its figures {len(lines)} times, not once")
    corner, *values = lines[0].groups()
    names = ["access", "clk_wl", "wl_sae", "sae_q", "write", "nbl"]
    return {"corner": corner} | {name: float(value) for name, value in zip(names, values)}


def access_path(reads):
    """Block delays of the read path from the slice's reads of a 0 and a 1. The split is taken in the
    direction of the stored value, so a read that went the wrong way gives a negative split."""
    for stored, read in reads.items():
        if round(read["q_end"]) != stored:
            raise BenchError(f"the slice read {read['q_end']:.2f} of the supply on Q, not {stored}")
    return {"t_clk_wl": max(read["clk_wl_ns"] for read in reads.values()),
            "t_wl_sae": max(read["wl_sae_ns"] for read in reads.values()),
            "t_sae_q": max(read["sae_q_ns"] for read in reads.values()),
            "t_sae_q_fall": reads[0]["sae_q_ns"], "t_sae_q_rise": reads[1]["sae_q_ns"],
            "split": min(reads[1]["bitline_mv"], -reads[0]["bitline_mv"])}


def write_figures(values):
    """Write time and NBL level of the slice's write of 0 into a cell that held 1."""
    if values["cell_end"] > -0.5:
        raise BenchError("the selected cell did not flip in the slice write")
    return {"t_write": values["write_ns"], "v_nbl": values["nbl_mv"]}


def access_error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"the transistor access time {transistors} ns is not positive")
    return abs(model - transistors) / transistors * 100


def defines(text):
    """The value of each define of a timing file, by name."""
    found = {}
    for line in text.splitlines():
        if line.startswith("//") or not line.strip():
            continue
        match = re.fullmatch(r"`define\s+(\w+)\s+(\S+)", line.strip())
        if not match:
            raise BenchError(f"not a define: {line.strip()}")
        if match[1] in found:
            raise BenchError(f"{match[1]} is defined twice")
        found[match[1]] = match[2]
    if not found:
        raise BenchError("the timing file defines nothing")
    return found


def stale_defines(written, committed):
    """How many defines of the timing file just written differ from, or are missing in, the committed one."""
    new, old = defines(written), defines(committed)
    return sum(new.get(name) != old.get(name) for name in new.keys() | old.keys())


def timing_file(corner, delays):
    """The defines of one corner, delays in ns and the NBL level in mV."""
    lines = ["// Written by benches/model.py. Edit the generator, not this file.",
             f'`define DARSA_CORNER "{corner}"']
    for name in ("t_clk_wl", "t_wl_sae", "t_sae_q", "t_write"):
        lines.append(f"`define DARSA_{name.upper()} {delays[name]:.3f}")
    lines.append(f"`define DARSA_V_NBL {delays['v_nbl']:.1f}")
    return "\n".join(lines) + "\n"


# NETLISTS

def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def blocks(netlist):
    """The levels above the leaf blocks, which the netlist from signoff does not hold."""
    have = subcircuits(netlist)
    parts = []
    for name, path in BLOCKS.items():
        if name not in have:
            if not path.exists():
                raise BenchError(f"{path.relative_to(ROOT)} is missing")
            parts.append("\n".join(line for line in path.read_text().splitlines() if line.strip().lower() != ".end"))
    return "\n".join(parts) + "\n"


def deck(template, header, netlist, params=None):
    """A run deck from a bench template. The template's own block netlists give way to signoff's
    netlist and blocks.spice, and its other includes are made absolute."""
    title, *body = template.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}", ".include blocks.spice"]
    for line in body:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        param = re.match(r"(?i)\s*\.param\s+(\w+)\s*=", line)
        if include:
            path = (template.parent / include[1]).resolve()
            if path not in BLOCKS.values() and path not in SUPPLIED:
                lines.append(f".include {path}")
        elif param and params and param[1] in params:
            lines.append(f".param {param[1]}={params[param[1]]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} in {name}; see {name}.log")
    if errors := spice_errors(done.stdout + done.stderr):
        raise BenchError(f"ngspice in {name}: {errors[0]}; see {name}.log")
    return done.stdout


def model_run(folder, timing):
    program = folder / "model_tb.vvp"
    sources = [str(timing), str(ROOT / "rtl/darsa_model.sv"), str(BENCHES / "model_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], capture_output=True, text=True)
    (folder / "model_build.log").write_text(built.stdout + built.stderr)
    if built.returncode:
        raise BenchError("iverilog could not build the model's bench; see model_build.log")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR|Error)", done.stdout + done.stderr):
        raise BenchError("the model's bench failed; see model_run.log")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "blocks.spice").write_text(blocks(Path(netlist).read_text()))

    # ACCESS PATH
    # A 0 and a 1 are read, each with the output latch starting opposite, and the slower
    # edge of Q counts.
    reads = {}
    for stored in (0, 1):
        text = simulate(folder, f"read{stored}", deck(BENCHES / "model_read.sp", header, netlist, {"stored": stored}))
        reads[stored] = figures(text, READ_FIGURES)
    path = access_path(reads)

    # WRITE AND KICK
    text = simulate(folder, "write", deck(BENCHES / "model_write.sp", header, netlist))
    written = write_figures(figures(text, WRITE_FIGURES))

    # MODEL
    delays = {name: path[name] for name in ("t_clk_wl", "t_wl_sae", "t_sae_q")} | written
    timing = folder / f"{corner}.svh"
    timing.write_text(timing_file(corner, delays))
    # The committed file of this corner must be the one that this run writes, so a circuit change
    # without make model-timing fails here.
    committed = ROOT / "rtl/timing" / f"{corner}.svh"
    if not committed.exists():
        raise BenchError(f"{committed.relative_to(ROOT)} is missing")
    stale = stale_defines(timing.read_text(), committed.read_text())
    output = model_run(folder, timing)
    measured = figures(output, ["access_ns", "store_ns"])
    printed = banner(output)
    if printed["corner"] != corner:
        raise BenchError(f"the model printed corner {printed['corner']}, not {corner}")
    if abs(measured["store_ns"] - printed["clk_wl"] - printed["write"]) > 0.002:
        raise BenchError(f"the model stored after {measured['store_ns']} ns, not clock to wordline plus write time")

    # WHOLE CORE
    core = figures(simulate(folder, "core", deck(BENCHES / "model_core.sp", header, netlist)), ["t_access_ns", "errors"])
    if core["errors"] != 0:
        raise BenchError(f"the core read {core['errors']:g} wrong bits")

    results = {f"{name}_ns": path[name] for name in ("t_clk_wl", "t_wl_sae", "t_sae_q", "t_sae_q_fall", "t_sae_q_rise")}
    results |= {"split_mv": path["split"], "t_write_ns": written["t_write"], "v_nbl_mv": written["v_nbl"],
                "t_access_model_ns": measured["access_ns"], "t_write_model_ns": printed["write"],
                "v_nbl_model_mv": printed["nbl"], "t_access_ns": core["t_access_ns"],
                "access_error_pct": access_error_pct(measured["access_ns"], core["t_access_ns"]),
                "timing_stale": stale}
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
