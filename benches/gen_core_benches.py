"""Types out the benches that run the whole core: macro.sp, standby.sp and power.sp.

Run from the project root: python3 benches/gen_core_benches.py (the Makefile's target benches).
"""

import pathlib

PERIOD = 20.0        # ns, 50 MHz
SETUP = 2.0          # ns, address and data valid before the edge
HOLD = 0.1           # ns, address and data held after the edge
CONTROL_DELAY = 1.0  # ns, CEN, WEN and NBL_DIS change this long after an edge
EDGE = 0.1           # ns, PWL edge of every stimulus
SAMPLE = 0.2         # ns, outputs are sampled this long before the next edge
WORDS, BITS = 16, 16
LATCH = ("xsa.qi", "xsa.qn")  # sense amplifier output latch: high and low while Q is high
TEST_PINS = {"tsel": "0", "tcen": "{vdd}", "twen": "{vdd}", "ta0": "0", "ta1": "0", "ta2": "0", "ta3": "0", "td": "0"}


def checker(word, bit):
    return (word + bit) % 2


def edge(cycle, first):
    return first + cycle * PERIOD


def pwl(points):
    """points: (time in ns, level); each level is held until the next point."""
    text, level = ["0", points[0][1]], points[0][1]
    for time, value in points[1:]:
        if value != level:
            text += [f"{time:.3f}n", level, f"{time + EDGE:.3f}n", value]
            level = value
    return "pwl(" + " ".join(text) + ")" if len(text) > 2 else level


def level(high):
    """A level that follows the pattern parameter: high is the checkerboard's value."""
    return "{vdd*abs(%d-pattern)}" % high


def complement(text):
    """The other level of a fixed level or of one made by level()."""
    if "pattern" in text:
        return level(0 if "abs(1-" in text else 1)
    return "0" if text != "0" else "{vdd}"


def core(title, params=""):
    pins = "clk cen wen a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS)) + " " + " ".join(f"q{b}" for b in range(BITS))
    lines = [f"* {title}",
             ".include ../spice/column.spice",
             ".include ../spice/decoder.spice",
             ".include ../spice/darsa_core.spice"]
    lines += [f".param {params}"] if params else []
    lines += ["",
              "* SUPPLIES",
              "* The bench's drivers and loads have their own supply, so only the core's current is in vdd.",
              "vdd vdd 0 {vdd}",
              "vio vio 0 {vdd}",
              "",
              "* CORE",
              f"xcore {pins} nbl_dis tsel tcen twen ta0 ta1 ta2 ta3 td vdd 0 darsa_core",
              "",
              "* OUTPUT LOADS",
              "* Each Q drives a kit inverter and 10 fF of wire (estimate)."]
    for b in range(BITS):
        lines += [f"xload{b} q{b} 0 0 vio vio qload{b} sky130_fd_sc_hd__inv_1", f"cq{b} q{b} 0 10f"]
    return lines


def drivers(waves):
    """Every pin is driven by a kit buffer from a PWL source; the test port is held off."""
    lines = ["", "* PIN DRIVERS"]
    for name, wave in (waves | {name: value for name, value in TEST_PINS.items() if name not in waves}).items():
        lines += [f"v{name} {name}_src 0 {wave}", f"xbuf_{name} {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2"]
    return lines


def access_waves(cycles, first, outside=True, dis_toggle=True):
    """CLK, address, data and control pins for a list of (operation, word, data per bit) cycles."""
    clock = [(0.0, "0")]
    for cycle in range(len(cycles)):
        clock += [(edge(cycle, first), "{vdd}"), (edge(cycle, first) + PERIOD / 2, "0")]
    waves = {"clk": pwl(clock)}

    for bit in range(4):
        points = [(0.0, "0")]
        for cycle, (operation, word, data) in enumerate(cycles):
            value = "{vdd}" if (word >> bit) & 1 else "0"
            points.append((edge(cycle, first) - SETUP, value))
            if outside:
                points.append((edge(cycle, first) + HOLD, complement(value)))
        waves[f"a{bit}"] = pwl(points)

    for bit in range(BITS):
        points = [(0.0, "0")]
        for cycle, (operation, word, data) in enumerate(cycles):
            points.append((edge(cycle, first) - SETUP, data[bit]))
            if outside:
                points.append((edge(cycle, first) + HOLD, complement(data[bit])))
        waves[f"d{bit}"] = pwl(points)

    cen, wen, dis = [(0.0, "{vdd}")], [(0.0, "{vdd}")], [(0.0, "{vdd*nbl_dis}")]
    for cycle, (operation, word, data) in enumerate(cycles):
        start = edge(cycle, first) - PERIOD + CONTROL_DELAY if cycle else edge(cycle, first) - PERIOD / 2
        cen.append((start, "0"))
        wen.append((start, "0" if operation == "w" else "{vdd}"))
        if dis_toggle:
            dis += [(edge(cycle, first) + CONTROL_DELAY, "{vdd*(1-nbl_dis)}"), (edge(cycle, first) + PERIOD / 2 + 2.0, "{vdd*nbl_dis}")]
    cen.append((edge(len(cycles) - 1, first) + CONTROL_DELAY, "{vdd}"))
    return waves | {"cen": pwl(cen), "wen": pwl(wen), "nbl_dis": pwl(dis)}


def cell_states(value):
    """.ic lines that set every cell; value(word, bit) is the level of node q."""
    lines = []
    for word in range(WORDS):
        for bit in range(BITS):
            high = value(word, bit)
            lines.append(f".ic v(xcore.xcol{bit}.xc{word}.q)={high} v(xcore.xcol{bit}.xc{word}.qb)={complement(high)}")
    return lines


def latch_states(value):
    """.ic lines that set the output latches; value(bit) is the level of Q."""
    lines = []
    for bit in range(BITS):
        high, low = LATCH
        lines.append(f".ic v(xcore.xcol{bit}.{high})={value(bit)} v(xcore.xcol{bit}.{low})={complement(value(bit))}")
    return lines


# MACRO

def macro():
    first = 20.0
    order = [("w", 0)]
    for word in range(1, WORDS):
        order += [("w", word), ("r", word - 1)]
    order.append(("r", WORDS - 1))
    cycles = [(operation, word, [level(checker(word, bit)) for bit in range(BITS)]) for operation, word in order]
    end = edge(len(cycles), first) + 1.0

    lines = core("DARSA core, checkerboard write and read at 50 MHz", "pattern=0 nbl_dis=0")
    lines += ["",
              "* STIMULUS",
              "* Each write of word k + 1 falls between the reads of words k - 1 and k. Address and data are valid",
              f"* only from {SETUP:g} ns before each edge to {HOLD:g} ns after it and complemented otherwise, so a late",
              "* address or an early reopening of the registers corrupts a word. CEN and WEN change 1 ns after",
              "* each edge. NBL_DIS takes the other level 1 ns after each edge and returns 2 ns after the clock",
              "* falls, so a change in the access phase must not act."]
    lines += drivers(access_waves(cycles, first))
    lines += ["",
              "* INITIAL STATE",
              "* Every cell starts opposite to the pattern, so every write must flip it, and the output",
              "* latches start opposite to the first word read, so every read moves every Q."]
    lines += cell_states(lambda word, bit: level(1 - checker(word, bit)))
    lines += latch_states(lambda bit: level(1 - checker(0, bit)))

    saved = ["clk"] + [f"q{b}" for b in range(BITS)] + [f"xcore.xcol{b}.xc{w}.q" for w in range(WORDS) for b in range(BITS)]
    lines += ["", "* ANALYSIS", ".save " + " ".join(f"v({node})" for node in saved), f".tran 0.1n {end:.1f}n"]

    lines += ["",
              "* OUTPUT CHECKS",
              "* Q is sampled just before each next edge. After a read it must hold that word; through a write",
              "* it must still hold the last word read."]
    terms, last_read, access = [], None, []
    for cycle, (operation, word, data) in enumerate(cycles):
        if operation == "r":
            last_read = word
        if last_read is None:
            continue
        when = edge(cycle + 1, first) - SAMPLE
        for bit in range(BITS):
            name = f"q_c{cycle}_b{bit}"
            lines.append(f".meas tran {name} find v(q{bit}) at={when:.3f}n")
            lines.append(f".meas tran e_c{cycle}_b{bit} param='abs({checker(last_read, bit)}-pattern) > 0.5 ? ({name} < vdd/2) : ({name} > vdd/2)'")
            terms.append(f"e_c{cycle}_b{bit}")
            if operation == "r":
                access.append((cycle, bit))

    lines += ["",
              "* STORAGE CHECKS",
              "* Every node must hold the pattern at the end, which finds an address fault that the",
              "* checkerboard's parity hides from the reads."]
    for word in range(WORDS):
        for bit in range(BITS):
            name = f"s_w{word}_b{bit}"
            lines.append(f".meas tran {name} find v(xcore.xcol{bit}.xc{word}.q) at={end - 0.5:.3f}n")
            lines.append(f".meas tran e_w{word}_b{bit} param='abs({checker(word, bit)}-pattern) > 0.5 ? ({name} < vdd/2) : ({name} > vdd/2)'")
            terms.append(f"e_w{word}_b{bit}")

    lines += ["", "* ERROR COUNT"]
    parts = []
    for start in range(0, len(terms), 16):
        parts.append(f"errors_part{start // 16}")
        lines.append(f".meas tran {parts[-1]} param='{' + '.join(terms[start:start + 16])}'")
    running = parts[0]
    for index, name in enumerate(parts[1:], 1):
        lines.append(f".meas tran errors_sum{index} param='{running} + {name}'")
        running = f"errors_sum{index}"
    lines.append(f".meas tran errors param='{running}'")

    lines += ["", "* ACCESS TIME", "* Clock at 50% to each Q at 50% in every read; the slowest bit of the slowest read counts."]
    running = None
    for cycle, bit in access:
        name = f"ta_c{cycle}_b{bit}"
        lines.append(f".meas tran {name} trig v(clk) val='vdd/2' td={edge(cycle, first) - 1:.3f}n rise=1 "
                     f"targ v(q{bit}) val='vdd/2' td={edge(cycle, first):.3f}n cross=1")
        if running:
            lines.append(f".meas tran tmax_c{cycle}_b{bit} param='max({running}, {name})'")
            running = f"tmax_c{cycle}_b{bit}"
        else:
            running = name
    lines += [f".meas tran t_access_ns param='{running}*1e9'", ".end"]
    return lines


# STANDBY

def standby():
    first = 20.0
    zeros, ones = ["0"] * BITS, ["{vdd}"] * BITS
    cycles = [("r", 0, zeros), ("w", 1, ones)]
    lines = core("DARSA core standby current, clock stopped low after a read and a write", "nbl_dis=0")
    lines += ["",
              "* STIMULUS",
              "* Read word 0 (all zeros), write ones into word 1, then the clock stops low and every pin holds.",
              "* Q keeps the zeros read, which leaves every output driver PMOS off."]
    lines += drivers(access_waves(cycles, first, outside=False, dis_toggle=False))
    lines += ["", "* INITIAL STATE", "* Word 0 holds zeros and the rest ones; the output latches start at one, so the read moves them."]
    lines += cell_states(lambda word, bit: "0" if word == 0 else "{vdd}")
    lines += latch_states(lambda bit: "{vdd}")
    lines += ["",
              "* ANALYSIS",
              "* The average is taken 50 ns after the last access, once every node has settled.",
              ".save v(clk) i(vdd)",
              ".tran 0.1n 120n",
              ".meas tran i_avg avg i(vdd) from=100n to=120n",
              ".meas tran i_standby_ua param='-i_avg*1e6'",
              ".end"]
    return lines


# POWER

def power():
    first = 20.0
    cycles = []
    for word in range(4):
        data = [level(checker(word, bit)) for bit in range(BITS)]
        cycles += [("w", word, data), ("r", word, data)]
    start, stop = edge(2, first), edge(len(cycles), first)
    lines = core("DARSA core average power, alternating write and read at 50 MHz", "pattern=0 nbl_dis=0")
    lines += ["",
              "* STIMULUS",
              "* Four words are written and read back in turn with the checkerboard, so every bitline pair",
              "* swings in every write and every Q moves in every read."]
    lines += drivers(access_waves(cycles, first, outside=False, dis_toggle=False))
    lines += ["", "* INITIAL STATE", "* Every cell starts opposite to the pattern."]
    lines += cell_states(lambda word, bit: level(1 - checker(word, bit)))
    lines += latch_states(lambda bit: level(1 - checker(0, bit)))
    lines += ["",
              "* ANALYSIS",
              "* Power is averaged over six whole cycles after two cycles of warm-up.",
              ".save v(clk) i(vdd)",
              f".tran 0.1n {stop + 1:.1f}n",
              f".meas tran i_avg avg i(vdd) from={start:.1f}n to={stop:.1f}n",
              ".meas tran p_avg_uw param='-i_avg*vdd*1e6'",
              ".end"]
    return lines


def main():
    folder = pathlib.Path(__file__).parent
    for name, lines in (("macro", macro()), ("standby", standby()), ("power", power())):
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
