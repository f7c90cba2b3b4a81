"""Types out the benches that run the whole core (macro.sp, standby.sp, power.sp) and the drawn
column's own negative-bitline bench (column_nbl.sp).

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
GENERATED = "* Written by benches/gen_core_benches.py. Edit the generator, not this deck."
# A 1 ns ceiling on the time step lets the quiet half of each cycle pass in large steps.
TRAN = ".tran 0.1n %.1fn 0 1n"
LATCH = ("xsa_qi", "xsa_qn")  # sense amplifier output latch: high and low while Q is high
TEST_PINS = {"tsel": "0", "tcen": "{vdd}", "twen": "{vdd}", "ta0": "0", "ta1": "0", "ta2": "0", "ta3": "0", "td": "0"}
BIST_OUTPUTS = ["bist_done", "bist_fail"] + [f"bist_faddr{b}" for b in range(4)]
CORE = "xcore"               # darsa_core alone
MACRO = "xdarsa.xcore"       # darsa_core inside darsa, beside the controller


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


def core(title, params="", controller=False):
    """darsa_core alone, with its test port held off, or darsa with the controller's flow netlist."""
    pins = "clk cen wen a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS)) + " " + " ".join(f"q{b}" for b in range(BITS))
    lines = [f"* {title}",
             GENERATED,
             ".include ../spice/column.spice",
             ".include ../spice/decoder.spice",
             ".include ../spice/darsa_core.spice"]
    if controller:
        lines += [".include ../build/flow/darsa_bist.spice",
                  ".include ../spice/darsa.spice"]
    lines += [f".param {params}"] if params else []
    lines += ["",
              "* SUPPLIES",
              "* The bench's drivers and loads have their own supply, so only the core's current is in vdd.",
              "vdd vdd 0 {vdd}",
              "vio vio 0 {vdd}",
              "",
              "* MACRO" if controller else "* CORE"]
    if controller:
        lines.append(f"xdarsa {pins} nbl_dis bist_start {' '.join(BIST_OUTPUTS)} vdd 0 darsa")
    else:
        lines.append(f"xcore {pins} nbl_dis tsel tcen twen ta0 ta1 ta2 ta3 td vdd 0 darsa_core")
    lines += ["",
              "* OUTPUT LOADS",
              "* Each output drives a kit inverter and 10 fF of wire (estimate)." if controller else
              "* Each Q drives a kit inverter and 10 fF of wire (estimate)."]
    for b in range(BITS):
        lines += [f"xload{b} q{b} 0 0 vio vio qload{b} sky130_fd_sc_hd__inv_1", f"cq{b} q{b} 0 10f"]
    for name in BIST_OUTPUTS if controller else []:
        lines += [f"xload_{name} {name} 0 0 vio vio {name}_load sky130_fd_sc_hd__inv_1", f"c{name} {name} 0 10f"]
    return lines


def drivers(waves, controller=False):
    """Every pin is driven by a kit buffer from a PWL source; the test port, or BIST_START, is held off."""
    idle = {"bist_start": "0"} if controller else TEST_PINS
    lines = ["", "* PIN DRIVERS"]
    for name, wave in (waves | {name: value for name, value in idle.items() if name not in waves}).items():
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


def cell_states(value, core=CORE, words=range(WORDS)):
    """.ic lines that set the cells of the words given; value(word, bit) is the level of node q."""
    lines = []
    for word in words:
        for bit in range(BITS):
            high = value(word, bit)
            lines.append(f".ic v({core}.xcol{bit}.xc{word}_q)={high} v({core}.xcol{bit}.xc{word}_qb)={complement(high)}")
    return lines


def latch_states(value, core=CORE):
    """.ic lines that set the output latches; value(bit) is the level of Q."""
    lines = []
    for bit in range(BITS):
        high, low = LATCH
        lines.append(f".ic v({core}.xcol{bit}.{high})={value(bit)} v({core}.xcol{bit}.{low})={complement(value(bit))}")
    return lines


def slowest(delays):
    """.meas lines of each (suffix, trig and targ) delay, named ta_SUFFIX, and of their running maximum.
    Returns the lines and the name of the last maximum."""
    lines, running = [], None
    for suffix, span in delays:
        name = f"ta_{suffix}"
        lines.append(f".meas tran {name} {span}")
        if running:
            lines.append(f".meas tran tmax_{suffix} param='max({running}, {name})'")
            running = f"tmax_{suffix}"
        else:
            running = name
    return lines, running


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

    saved = ["clk", "xcore.pch_b", "xcore.nbl_kick", "xcore.sae"] + [f"xcore.wl{w}" for w in range(WORDS)] + [f"q{b}" for b in range(BITS)]
    saved += [f"xcore.xcol{b}.xc{w}_q" for w in range(WORDS) for b in range(BITS)]
    lines += ["", "* ANALYSIS", ".save " + " ".join(f"v({node})" for node in saved), TRAN % end]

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
            lines.append(f".meas tran {name} find v(xcore.xcol{bit}.xc{word}_q) at={end - 0.5:.3f}n")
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
    measures, running = slowest((f"c{cycle}_b{bit}",
                                 f"trig v(clk) val='vdd/2' td={edge(cycle, first) - 1:.3f}n rise=1 "
                                 f"targ v(q{bit}) val='vdd/2' td={edge(cycle, first):.3f}n cross=1") for cycle, bit in access)
    lines += measures
    lines += [f".meas tran t_access_ns param='{running}*1e9'",
              "",
              "* PRECHARGE BEFORE THE WORDLINE",
              "* PCH_B at 90% to the selected wordline at 10% in every access; the shortest lead counts."]
    running = None
    for cycle, (operation, word, data) in enumerate(cycles):
        start = edge(cycle, first) - 1
        lines += [f".meas tran tp_c{cycle} when v(xcore.pch_b)='0.9*vdd' rise=1 td={start:.3f}n",
                  f".meas tran tw_c{cycle} when v(xcore.wl{word})='0.1*vdd' rise=1 td={start:.3f}n",
                  f".meas tran lead_c{cycle} param='tw_c{cycle} - tp_c{cycle}'"]
        if running:
            lines.append(f".meas tran lead_min_c{cycle} param='min({running}, lead_c{cycle})'")
            running = f"lead_min_c{cycle}"
        else:
            running = f"lead_c{cycle}"
    read_one = order.index(("r", 1))
    lines += [f".meas tran pch_lead_ns param='{running}*1e9'",
              "",
              "* KICK AND SAE DELAYS",
              "* Wordline 1 at 50% to NBL_KICK at 50% in the write of word 1, and to SAE at 50% in the read of",
              "* word 1, in seconds, the delays that the column slice is held to. With NBL_DIS high there is no",
              "* kick, and the kick's measure gives no value.",
              f".meas tran t_kick trig v(xcore.wl1) val='vdd/2' rise=1 targ v(xcore.nbl_kick) val='vdd/2' td={edge(1, first):.3f}n fall=1",
              f".meas tran t_sae trig v(xcore.wl1) val='vdd/2' td={edge(read_one, first) - 1:.3f}n rise=1 "
              f"targ v(xcore.sae) val='vdd/2' td={edge(read_one, first) - 1:.3f}n rise=1",
              ".end"]
    return lines


# STANDBY

def standby():
    first = 20.0
    zeros, ones = ["0"] * BITS, ["{vdd}"] * BITS
    cycles = [("r", 0, zeros), ("w", 1, ones)]
    lines = core("DARSA standby current, clock stopped low after a read and a write, controller idle", "nbl_dis=0", controller=True)
    lines += ["",
              "* STIMULUS",
              "* Read word 0 (all zeros), write ones into word 1, then the clock stops low and every pin holds.",
              "* BIST_START stays low, so the controller is held in reset.",
              "* Q keeps the zeros read, which leaves every output driver PMOS off."]
    lines += drivers(access_waves(cycles, first, outside=False, dis_toggle=False), controller=True)
    lines += ["", "* INITIAL STATE", "* Word 0 holds zeros and the rest ones; the output latches start at one, so the read moves them."]
    lines += cell_states(lambda word, bit: "0" if word == 0 else "{vdd}", MACRO)
    lines += latch_states(lambda bit: "{vdd}", MACRO)
    lines += ["",
              "* ANALYSIS",
              "* The average is taken 50 ns after the last access, once every node has settled.",
              ".save v(clk) i(vdd)",
              TRAN % 120,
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
    lines = core("DARSA average power, alternating write and read at 50 MHz, controller idle", "pattern=0 nbl_dis=0", controller=True)
    lines += ["",
              "* STIMULUS",
              "* Four words are written and read back in turn with the checkerboard, so every bitline pair",
              "* swings in every write and every Q moves in every read."]
    lines += drivers(access_waves(cycles, first, outside=False, dis_toggle=False), controller=True)
    lines += ["", "* INITIAL STATE", "* Every cell starts opposite to the pattern."]
    lines += cell_states(lambda word, bit: level(1 - checker(word, bit)), MACRO)
    lines += latch_states(lambda bit: level(1 - checker(0, bit)), MACRO)
    lines += ["",
              "* ANALYSIS",
              "* Power is averaged over six whole cycles after two cycles of warm-up.",
              ".save v(clk) i(vdd)",
              TRAN % (stop + 1),
              f".meas tran i_avg avg i(vdd) from={start:.1f}n to={stop:.1f}n",
              ".meas tran p_avg_uw param='-i_avg*vdd*1e6'",
              ".end"]
    return lines


# MARCH C- ON TRANSISTORS

def march():
    """BIST_START rises in the first clock-low phase. The synchroniser releases at the second edge,
    the controller sets up the first write at the third, and the core registers one March C-
    operation at every edge from the fourth on: w0 up through the sixteen words, then r0 and w1
    for each word up. The run ends after the w1 of word 8."""
    first, start = 20.0, 5.0
    operations = [("w", word, 0) for word in range(WORDS)]
    for word in range(9):
        operations += [("r", word, 0), ("w", word, 1)]
    begin = 3
    end = edge(begin + len(operations), first)

    clock = [(0.0, "0")]
    for cycle in range(begin + len(operations)):
        clock += [(edge(cycle, first), "{vdd}"), (edge(cycle, first) + PERIOD / 2, "0")]
    waves = {"clk": pwl(clock), "cen": "{vdd}", "wen": "{vdd}", "nbl_dis": "{vdd*nbl_dis}",
             "bist_start": pwl([(0.0, "0"), (start, "{vdd}")])}
    waves |= {f"a{bit}": "0" for bit in range(4)} | {f"d{bit}": "0" for bit in range(BITS)}

    lines = core("DARSA March C- from BIST_START through the controller's flow netlist, first two elements", "nbl_dis=0", controller=True)
    lines += ["",
              "* STIMULUS",
              "* The functional pins hold an idle core (CEN high). BIST_START is low at power-up, which",
              f"* resets the controller, and rises at {start:g} ns with the clock low."]
    lines += drivers(waves, controller=True)
    lines += ["",
              "* INITIAL STATE",
              "* Every cell starts at 1, so every w0 must flip a word, and the output latches start at 1,",
              "* so every r0 moves Q."]
    lines += cell_states(lambda word, bit: "{vdd}", MACRO)
    lines += latch_states(lambda bit: "{vdd}", MACRO)

    saved = ["clk", "bist_fail", "bist_done"] + [f"{MACRO}.xcol{b}.xc{w}_q" for w in range(WORDS) for b in range(BITS)]
    lines += ["", "* ANALYSIS", ".save " + " ".join(f"v({node})" for node in saved), TRAN % (end + 1.0)]

    lines += ["",
              "* WRITE CHECKS",
              "* The addressed word is read from the storage nodes 15 ns after the edge that registered",
              "* its write, once the wordline is down. A word with any wrong bit counts once."]
    words = []
    for index, (operation, word, data) in enumerate(operations):
        if operation != "w":
            continue
        when = edge(begin + index, first) + 15.0
        bits = []
        for bit in range(BITS):
            name = f"s_o{index}_b{bit}"
            lines.append(f".meas tran {name} find v({MACRO}.xcol{bit}.xc{word}_q) at={when:.3f}n")
            bits.append(f"({name} < vdd/2)" if data else f"({name} > vdd/2)")
        lines.append(f".meas tran word_o{index} param='({' + '.join(bits)}) > 0'")
        words.append(f"word_o{index}")

    lines += ["", "* ERROR COUNT", "* Wrong words, plus one if BIST_FAIL rose at any time."]
    lines.append(f".meas tran fail_max max v(bist_fail) from={first:.1f}n to={end:.1f}n")
    running = "(fail_max > vdd/2)"
    for start_index in range(0, len(words), 8):
        name = f"words_part{start_index // 8}"
        lines.append(f".meas tran {name} param='{' + '.join(words[start_index:start_index + 8])}'")
        running += f" + {name}"
    lines += [f".meas tran errors param='{running}'", ".end"]
    return lines


# COLUMN ALONE

# Control edges after each cycle start, in ns, as control and timer place them at tt.
EDGES = {"pch_b": (0.2, 11.6), "wr": (0.5, 11.0), "wl": (0.7, 10.6), "sae": (1.7, 11.0),
         "nbl_hold": (0.75, 3.2), "nbl_kick": (0.85, 11.1)}


def column_nbl():
    first = 3.0
    # cycle 0 writes ones into every cell from power-up, cycle 1 writes word 0
    # to zero with the assist, and cycles 2 to 17 read the sixteen words back
    cycles = [("w", "all", 1), ("w", 0, 0)] + [("r", word, None) for word in range(WORDS)]
    end = edge(len(cycles), first)

    def pulse(points, cycle, name, active="{vdd}", idle="0"):
        start, stop = EDGES[name]
        if cycle:
            points.append((edge(cycle, first) + start, active))
        points.append((edge(cycle, first) + stop, idle))

    # cycle 0 is already under way at time 0, with its write levels
    waves = {"pch_b": [(0.0, "{vdd}")], "wr": [(0.0, "{vdd}")], "d": [(0.0, "{vdd}")], "db": [(0.0, "0")],
             "nbl_hold": [(0.0, "{vdd}")], "nbl_kick": [(0.0, "{vdd}")], "sae": [(0.0, "0")]}
    waves |= {f"wl{word}": [(0.0, "{vdd}")] for word in range(WORDS)}
    for cycle, (operation, word, data) in enumerate(cycles):
        pulse(waves["pch_b"], cycle, "pch_b")
        for row in range(WORDS):
            if word in ("all", row):
                pulse(waves[f"wl{row}"], cycle, "wl")
        if operation == "w":
            pulse(waves["wr"], cycle, "wr")
            if cycle:
                waves["d"].append((edge(cycle, first) - SETUP, "{vdd}" if data else "0"))
                waves["db"].append((edge(cycle, first) - SETUP, "0" if data else "{vdd}"))
            if word != "all":
                pulse(waves["nbl_hold"], cycle, "nbl_hold", "0", "{vdd}")
                pulse(waves["nbl_kick"], cycle, "nbl_kick", "0", "{vdd}")
        else:
            pulse(waves["sae"], cycle, "sae")

    write = edge(1, first)
    kick_edge = write + EDGES["nbl_kick"][0]
    footer = write + EDGES["nbl_hold"][1]
    ports = " pch_b wr d db nbl_hold nbl_kick sae"
    lines = ["* DARSA column alone, negative bitline of one write against fifteen cells that hold the disturbed state",
             GENERATED,
             ".include ../spice/column.spice",
             "",
             "* DRIVER",
             "* Every control line is driven through two inverters of the testbench's own, because only the",
             "* column is supplied here.",
             ".subckt drive in out vdd vss",
             "xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
             "xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58",
             ".ends drive",
             "",
             "* SUPPLY",
             "* The column and its drivers power up with every wordline high, WR high and D high, so the",
             "* write driver holds BLB low while the cells come up and every cell starts at 1 without an",
             "* initial condition on an inner node.",
             "vdd vdd 0 pwl(0 0 1n {vdd})",
             "",
             "* COLUMN",
             "xcol " + " ".join(f"wl{word}" for word in range(WORDS)) + ports + " q vdd 0 column",
             "xload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
             "xload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
             "* Estimate, not extracted: Q's wire to the macro's output pin.",
             "cq q 0 10f",
             "",
             "* STIMULUS",
             "* The second cycle writes word 0 to 0 with the assist, so BL goes below ground under the",
             "* fifteen cells that hold 1 on BL. The last sixteen cycles read every word back through Q."]
    for name, points in waves.items():
        lines += [f"v{name} {name}_src 0 {pwl(points)}", f"xdrive_{name} {name}_src {name} vdd 0 drive"]
    lines += ["",
              "* CAPACITANCE COLUMN",
              "* A second copy of the column, held idle from a steady supply (precharge on, footer on, kick",
              "* high, wordlines low), gives the small-signal capacitance of BL and of the NBL node from the",
              "* operating point of the same netlist.",
              "vdd_idle vdd_idle 0 {vdd}",
              "xidle " + " ".join("0" for word in range(WORDS)) + " 0 0 0 vdd_idle vdd_idle vdd_idle 0 q_idle vdd_idle 0 column",
              "iprobe_bl 0 xidle.bl dc 0 ac 0",
              "iprobe_nbl 0 xidle.nbl dc 0 ac 0",
              "* Ck from the kit's MIM model at this corner, for the drawn 3 x 3 um plate.",
              "vck ck_ff 0 {1e15*sw_cap_mim_ca*(3 + 1e6*sw_cap_mim_dw)*(3 + 1e6*sw_cap_mim_dw)}",
              "",
              ".control",
              "set num_threads=1",
              "",
              "* CAPACITANCES",
              "* BL is read at 100 GHz, where BLB behind the equaliser is an AC ground. The NBL node is read",
              "* at 100 MHz, where the kick inverter holds the lower plate of Ck, so the figure holds Ck, Cb",
              "* and the node's own Cn.",
              "alter iprobe_bl acmag = 1",
              "ac lin 1 100e9 100e9",
              "let capacitance = imag(1/v(xidle.bl))/(2*pi*100e9)*1e15",
              'set c_bl_ff = "$&capacitance"',
              "alter iprobe_bl acmag = 0",
              "alter iprobe_nbl acmag = 1",
              "ac lin 1 100e6 100e6",
              "let capacitance = imag(1/v(xidle.nbl))/(2*pi*100e6)*1e15",
              'set c_nbl_ff = "$&capacitance"',
              'echo "c_bl_ff = $c_bl_ff"',
              'echo "c_nbl_ff = $c_nbl_ff"',
              "",
              "* TRANSIENT",
              "save v(vdd_idle) v(q) v(nbl_kick) v(xcol.bl) v(xcol.nbl) v(ck_ff)",
              f"tran 20p {end:.1f}n 0 0.5n",
              "let half = v(vdd_idle)[0]/2",
              "let ck_ff = v(ck_ff)[0]",
              'echo "ck_ff = $&ck_ff"',
              "",
              "* NEGATIVE BITLINE",
              f"meas tran bl_min min v(xcol.bl) from={write:.1f}n to={write + PERIOD:.1f}n",
              "let v_nbl_mv = bl_min*1e3",
              'echo "v_nbl_mv = $&v_nbl_mv"',
              "",
              "* KICK STEP AGAINST THE RATIO",
              "* The step is the NBL node's fall from the kick edge to its lowest point before the footer",
              "* returns. The ratio is VDD*Ck/(Ck + Cb + Cn + Cbl) from the capacitances above.",
              f"meas tran nbl_start find v(xcol.nbl) when v(nbl_kick)=$&half fall=1 td={write:.1f}n",
              f"meas tran nbl_low min v(xcol.nbl) from={kick_edge:.2f}n to={footer:.2f}n",
              "let nbl_step_mv = (nbl_start - nbl_low)*1e3",
              "let ratio_mv = v(vdd_idle)[0]*ck_ff/($c_nbl_ff + $c_bl_ff)*1e3",
              "let ratio_error_pct = abs(nbl_step_mv - ratio_mv)/ratio_mv*100",
              "let nbl_start_mv = nbl_start*1e3",
              'echo "nbl_start_mv = $&nbl_start_mv"',
              'echo "nbl_step_mv = $&nbl_step_mv"',
              'echo "ratio_mv = $&ratio_mv"',
              'echo "ratio_error_pct = $&ratio_error_pct"',
              "",
              "* READ BACK",
              "* Q is sampled just before each next cycle. Word 0 must read 0 and the fifteen others 1."]
    flips = []
    for word in range(WORDS):
        when = edge(word + 3, first) - SAMPLE
        lines.append(f"meas tran q_w{word} find v(q) at={when:.2f}n")
        if word:
            flips.append(f"(q_w{word} lt half)")
    lines += ["let written = q_w0 lt half",
              "let flips = " + " + ".join(flips),
              'echo "written = $&written"',
              'echo "flips = $&flips"',
              ".endc",
              ".end"]
    return lines


# TIMED MODEL

def model_core():
    first, word = 1.0, 5
    end = first + PERIOD / 2 - 1.0
    pattern = [checker(word, bit) for bit in range(BITS)]
    address = {f"a{bit}": "{vdd}" if (word >> bit) & 1 else "0" for bit in range(4)}
    waves = {"clk": pwl([(0.0, "0"), (first, "{vdd}")]), "cen": "0", "wen": "{vdd}", "nbl_dis": "0"}
    waves |= address | {f"d{bit}": "0" for bit in range(BITS)}

    lines = core("DARSA core, one checkerboard read for the timed model's access time")
    lines += ["",
              "* STIMULUS",
              f"* One read of word {word}. The pins hold their levels from the start, and CLK rises at {first:g} ns",
              "* and stays high to the end of the run."]
    lines += drivers(waves)
    lines += ["",
              "* INITIAL STATE",
              f"* Word {word} holds the checkerboard, and the output latches start opposite to it, so half the Q bits",
              "* rise and half fall. The other cells are left to the operating point, where each settles to one",
              "* side, because every node under .ic slows the operating point by about 0.1 s (the run at tt took",
              "* 94 s with all 256 cells set and 28 s with one word)."]
    lines += cell_states(lambda word, bit: "{vdd}" if pattern[bit] else "0", words=[word])
    lines += latch_states(lambda bit: "0" if pattern[bit] else "{vdd}")

    lines += ["", "* ANALYSIS", ".save " + " ".join(f"v({node})" for node in ["clk"] + [f"q{b}" for b in range(BITS)]), TRAN % end]

    lines += ["", "* READ CHECK", "* Every Q must hold the word read at the end of the run."]
    for bit in range(BITS):
        lines.append(f".meas tran q_end_b{bit} find v(q{bit}) at={end - 0.1:.3f}n")
    terms = [f"(q_end_b{bit} {'<' if pattern[bit] else '>'} vdd/2)" for bit in range(BITS)]
    lines.append(f".meas tran errors param='{' + '.join(terms)}'")

    lines += ["", "* ACCESS TIME", "* Clock at 50% to each Q at 50%; the slowest bit counts."]
    measures, running = slowest((f"b{bit}", f"trig v(clk) val='vdd/2' rise=1 targ v(q{bit}) val='vdd/2' td={first:.3f}n cross=1")
                                for bit in range(BITS))
    lines += measures
    lines += [f".meas tran t_access_ns param='{running}*1e9'", ".end"]
    return lines


def main():
    folder = pathlib.Path(__file__).parent
    for name, lines in (("macro", macro()), ("standby", standby()), ("power", power()), ("march", march()),
                        ("column_nbl", column_nbl()), ("model_core", model_core())):
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
