#!/usr/bin/env python3
"""Check the figures of the unit benches on signals with known answers.

Each case keeps a bench's sources and control block, replaces its circuit with
ideal waveforms, runs ngspice and compares the printed figures."""
import re, subprocess, sys, tempfile, os

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "unit")
FIG = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")
failures = 0


def deck_parts(name, drop):
    """Return the bench without the instances and loads named in drop."""
    keep = []
    for line in open(os.path.join(BENCH, name)).read().splitlines():
        first = line.split()[0] if line.split() else ""
        if any(first.upper().startswith(p) for p in drop):
            continue
        if first.lower() == ".ic":
            continue
        keep.append(line)
    return keep


def run(name, drop, extra):
    lines = deck_parts(name, drop)
    lines.insert(1, ".param vdd=1.8")
    end = lines.index(".control")
    lines[end:end] = extra
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False, dir=None) as f:
        f.write("\n".join(lines) + "\n")
        path = f.name
    res = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    out = res.stdout + res.stderr
    os.unlink(path)
    figs = {}
    for line in out.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = m.group(2)
    return figs, out


def expect(case, figs, name, value, tol):
    global failures
    raw = figs.get(name)
    try:
        got = float(raw)
        ok = abs(got - value) <= tol
    except (TypeError, ValueError):
        got, ok = raw, False
    print(f"{'pass' if ok else 'FAIL'} {case}: {name} = {got}, expected {value} +- {tol}")
    failures += not ok


def expect_missing(case, figs, log, name):
    global failures
    raw = figs.get(name)
    try:
        float(raw)
        ok = False
    except (TypeError, ValueError):
        ok = "rror" in log or "failed" in log
    print(f"{'pass' if ok else 'FAIL'} {case}: {name} has no number ({raw!r}) and the log holds an error")
    failures += not ok


def edge(t, v0, v1, w=0.05):
    """pwl points of an edge centred on t (ns)."""
    return f"{t - w / 2:.4f}n {v0} {t + w / 2:.4f}n {v1}"


# sense latch: rise delays 0.3 then 0.5, fall delays 0.45 then 0.2, offset 7 or -12 mV
def sense_case(tag, offset, rises, falls, drop_dos=False, band=0.0):
    pts = ["0 0", edge(6.1 + rises[0], 0, 1.8), edge(11.1 + falls[0], 1.8, 0),
           edge(16.1 + rises[1], 0, 1.8), edge(21.1 + falls[1], 1.8, 0)]
    extra = [f"VOUT dout 0 pwl({' '.join(pts)})"]
    if not drop_dos:
        # inside the band the latch stays undecided at half of VDD
        extra.append(f"BOS dos 0 V = abs(v(sos) - v(vref) - {offset}) < {band} ? {{vdd}}/2 : "
                     f"{{vdd}}*(v(sos) - v(vref) > {offset})")
    return run("awakey_sense_tb.sp", ["XDUT", "XOS", "XCOL", "XCOLOS"], extra)


print("testing the sense bench figures")
figs, log = sense_case("a", 0.007, (0.3, 0.5), (0.45, 0.2))
expect("sense a", figs, "sense_rise_ns", 0.5, 0.01)
expect("sense a", figs, "sense_fall_ns", 0.45, 0.01)
expect("sense a", figs, "sense_ns", 0.5, 0.01)
expect("sense a", figs, "offset_mv", 7.0, 0.02)
figs, log = sense_case("b", -0.012, (0.6, 0.2), (0.1, 0.35))
expect("sense b", figs, "sense_rise_ns", 0.6, 0.01)
expect("sense b", figs, "sense_fall_ns", 0.35, 0.01)
expect("sense b", figs, "offset_mv", -12.0, 0.02)
figs, log = sense_case("no offset latch", 0.007, (0.3, 0.5), (0.45, 0.2), drop_dos=True)
expect_missing("sense without dos", figs, log, "offset_mv")
figs, log = sense_case("d", 0.007, (0.3, 0.5), (0.45, 0.2), band=0.0002)
expect("sense undecided near the trip", figs, "offset_mv", 7.0, 0.2)
figs, log = sense_case("e", 0.007, (0.3, 0.5), (0.45, 0.2), band=1)
expect_missing("sense always undecided", figs, log, "offset_mv")
figs, log = sense_case("c", 0.060, (0.3, 0.5), (0.45, 0.2))
expect_missing("sense offset out of range", figs, log, "offset_mv")


# reference: divider current 22.5 uA, kicks +3/-4 mV and +5/-2 mV
def reference_case(up, down, drop_vref=False):
    extra = ["RLOAD vddref 0 80k"]
    if not drop_vref:
        pts = ["0 0.45", "20.5n 0.45", f"20.6n {0.45 + up}", "21n 0.45", "40.5n 0.45", f"40.6n {0.45 - down}", "41n 0.45"]
        extra.append(f"VVREF vref 0 pwl({' '.join(pts)})")
    return run("awakey_reference_tb.sp", ["XDUT", "XS"], extra)


print("testing the reference bench figures")
figs, log = reference_case(0.003, 0.004)
expect("reference a", figs, "vref_v", 0.45, 1e-6)
expect("reference a", figs, "vref_ratio", 0.25, 1e-6)
expect("reference a", figs, "ref_current_ua", 22.5, 0.01)
expect("reference a", figs, "vref_kick_mv", 4.0, 0.01)
figs, log = reference_case(0.005, 0.002)
expect("reference b", figs, "vref_kick_mv", 5.0, 0.01)
figs, log = reference_case(0.005, 0.002, drop_vref=True)
expect_missing("reference without vref", figs, log, "vref_kick_mv")


# column: keeper 650 / 1300 ohm, mux errors, predischarge, program data driver
def column_case(errors, slow, il_fall=True):
    extra = ["BKEEP bl0 0 I = time < 10e-9 ? v(bl0)/650 : (time < 20e-9 ? v(bl0)/1300 : 1e-12)"]
    sa = [0.45 + errors[0], 0.3 + errors[1], 0.7 + errors[2], 0.1 + errors[3]]
    extra.append(f"VSAX sa 0 pwl(0 {sa[0]} 30.1n {sa[0]} 30.3n {sa[1]} 40.1n {sa[1]} 40.3n {sa[2]} "
                 f"50.1n {sa[2]} 50.3n {sa[3]})")
    fast, late = (2.1, 2.6) if slow == 3 else (2.6, 2.1)
    extra.append(f"VPB0 pb0 0 pwl(0 1.3 1.1n 1.3 {fast}n 0)")
    extra.append(f"VPB3 pb3 0 pwl(0 1.3 1.1n 1.3 {late}n 0)")
    low = "0" if il_fall else "1.8"
    extra.append(f"VIL0 il0 0 pwl(0 1.8 2.05n 1.8 2.55n {low} 12.2n {low} 13.2n 1.8)")
    extra.append("VIL1 il1 0 1.8")
    return run("awakey_column_tb.sp", ["XKEEP", "XPRE", "XLD", "CPB", "CIL", "CSA"], extra)


print("testing the column bench figures")
figs, log = column_case((0, 0, 0.003, -0.005), slow=3)
expect("column a", figs, "keeper_full_ohm", 650, 0.5)
expect("column a", figs, "keeper_margin_ohm", 1300, 1)
expect("column a", figs, "keeper_ratio", 2, 0.002)
expect("column a", figs, "keeper_off_na", 0.001, 0.0002)
expect("column a", figs, "mux_error_mv", 5, 0.01)
expect("column a", figs, "mux_switch_ns", 0.1867, 0.003)
expect("column a", figs, "predischarge_ns", 1.5 - 0.02 * 1.5 / 1.3, 0.01)
expect("column a", figs, "in_low_logic_ok", 1, 0)
expect("column a", figs, "in_low_fall_ns", 0.4, 0.005)
expect("column a", figs, "in_low_rise_ns", 0.8, 0.005)
figs, log = column_case((-0.005, 0.003, 0, 0), slow=0)
expect("column b", figs, "mux_error_mv", 5, 0.01)
expect("column b", figs, "predischarge_ns", 1.5 - 0.02 * 1.5 / 1.3, 0.01)
figs, log = column_case((0, 0, 0, 0), slow=3, il_fall=False)
expect("column stuck IN_LOW", figs, "in_low_logic_ok", 0, 0)
expect_missing("column stuck IN_LOW", figs, log, "in_low_fall_ns")


# read path: bitline levels, decisions, delays, settling, kick, predischarge and trip search
def readpath_case(kick_up, kick_down, drop_margin_dout=False, stuck=None):
    x = []
    # column 3 is a divider on the fuse, so the trip search has a known answer: 3 R1
    for mode, r1 in (("field", "1k"), ("margin", "1.3k")):
        x.append(f"RF3_{mode} vdd bl3_{mode} 1meg")
        x.append(f"RL3_{mode} bl3_{mode} 0 {r1}")
    # column 0 (read 2), 1 (read 3), 2 (read 4): final level and ramp time in ns
    levels = {("field", 0): (0.75, 1.0), ("margin", 0): (0.85, 0.5),
              ("field", 1): (0.25, 0.2), ("margin", 1): (0.40, 0.3),
              ("field", 2): (0.35, 0.2), ("margin", 2): (0.50, 0.2)}
    for (mode, col), (level, ramp) in levels.items():
        start = {0: 16.15, 1: 31.15, 2: 46.15}[col]
        pts = f"0 0 {start}n 0 {start + ramp:.4f}n {level} {start + 9}n {level} {start + 10}n 0"
        if mode == "field" and col == 0:
            # also charged as an unselected bitline in read 3, then predischarged
            pts += " 31.15n 0 32.15n 1.1 40.15n 1.1 41.15n 0"
        x.append(f"VBL{col}_{mode} bl{col}_{mode} 0 pwl({pts})")
    x.append("VBL3X dummy 0 0")
    vref = ["0 0.45", "23.5n 0.45", f"23.6n {0.45 + kick_up}", "24n 0.45",
            "25n 0.45", f"25.1n {0.45 - kick_down}", "25.5n 0.45"]
    x.append(f"VVREF vref 0 pwl({' '.join(vref)})")
    # decisions: a comparator in read 1, then known edges
    delays = {"field": (0.5, 0.4, None), "margin": (0.7, 0.3, 0.6)}
    for mode, (rise2, fall3, rise4) in delays.items():
        if drop_margin_dout and mode == "margin":
            continue
        pts = ["0 0", edge(23.1 + rise2, 0, 1.8), edge(38.1 + fall3, 1.8, 0)]
        if rise4:
            pts.append(edge(53.1 + rise4, 0, 1.8))
        x.append(f"VK_{mode} known_{mode} 0 pwl({' '.join(pts)})")
        decide = f"{{vdd}}*{stuck}" if stuck is not None else f"{{vdd}}*(v(bl3_{mode}) > v(vref))"
        x.append(f"BD_{mode} dout_{mode} 0 V = time < 13e-9 ? {decide} : v(known_{mode})")
    return run("readpath_tb.sp", ["XREF", "XHDR", "CHT", "RF", "XRD", "CFB", "XLD", "CBL", "CIL", "XCOL", "XSA", "CDOUT"], x)


print("testing the read path bench figures")
figs, log = readpath_case(0.003, 0.001)
for name, value in {"bl_field_20_mv": 300, "bl_margin_20_mv": 400, "bl_field_5k_mv": -200, "bl_margin_5k_mv": -50,
                    "bl_field_3k_mv": -100, "bl_margin_3k_mv": 50,
                    "bl_field_1meg_mv": 1000 * (1.8 * 1 / 1001 - 0.45),
                    "bl_margin_1meg_mv": 1000 * (1.8 * 1.3 / 1001.3 - 0.45)}.items():
    expect("read path a", figs, name, value, 0.05)
for name, value in {"bit_field_1meg": 0, "bit_margin_1meg": 0, "bit_field_20": 1, "bit_margin_20": 1,
                    "bit_field_5k": 0, "bit_margin_5k": 0, "bit_field_3k": 0, "bit_margin_3k": 1}.items():
    expect("read path a", figs, name, value, 0)
for name, value in {"sense_field_20_ns": 0.5, "sense_margin_20_ns": 0.7, "sense_field_5k_ns": 0.4,
                    "sense_margin_5k_ns": 0.3, "sense_margin_3k_ns": 0.6}.items():
    expect("read path a", figs, name, value, 0.01)
for name, value in {"settle_field_20_ns": 1.0 * (1 - 0.02 / 0.75), "settle_margin_20_ns": 0.5 * (1 - 0.02 / 0.85),
                    "settle_field_5k_ns": 0.2 * (1 - 0.02 / 0.25), "settle_margin_5k_ns": 0.3 * (1 - 0.02 / 0.40)}.items():
    expect("read path a", figs, name, value, 0.03)
expect("read path a", figs, "vref_kick_mv", 3, 0.02)
expect("read path a", figs, "predischarge_ns", 1 - 0.02 / 1.1, 0.01)
expect("read path a", figs, "vref_v", 0.45, 1e-6)
expect("read path a", figs, "trip_field_kohm", 3.0, 0.03)
expect("read path a", figs, "trip_margin_kohm", 3.9, 0.04)
expect("read path a", figs, "trip_field_mv", 0, 3)
expect("read path a", figs, "trip_margin_mv", 0, 3)
figs, log = readpath_case(0.001, 0.004)
expect("read path b", figs, "vref_kick_mv", 4, 0.02)
figs, log = readpath_case(0.003, 0.001, drop_margin_dout=True)
expect_missing("read path without margin latch", figs, log, "sense_margin_20_ns")

figs, log = readpath_case(0.003, 0.001, stuck=0.5)
expect_missing("read path with an undecided latch", figs, log, "trip_margin_kohm")
figs, log = readpath_case(0.003, 0.001, stuck=1)
expect_missing("read path with a latch stuck at 1", figs, log, "trip_field_kohm")

print(f"{failures} failures")
sys.exit(1 if failures else 0)
