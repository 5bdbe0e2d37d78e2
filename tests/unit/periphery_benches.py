#!/usr/bin/env python3
# Unit testbench self-test
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
UNIT = os.path.join(HERE, "..", "..", "benches", "unit")
VDD = 1.8


def pwl(points):
    return "PWL(" + " ".join(f"{t}n {v:.6g}" for t, v in points) + ")"


def bump(t, height, base=0.0):
    return [(t, base), (t + 0.1, base + height), (t + 0.2, base)]


# build a stand-in row decoder
def decoder(wl0_late=0.010, wl1=0.020, wl7=0.060, wl5_early=0.040, kick_high=0.008, kick_low=0.005,
            wl0_rises=True, step_back=False):
    lines = [".subckt awakey_decoder VDD VSS A2 A3 A4 WLEN PWSEN "
             + " ".join(f"WL{r}" for r in range(8)) + " "
             + " ".join(f"PWSB{r}" for r in range(8)) + " "
             + " ".join(f"RSEL{r}" for r in range(8))]
    wl0 = [(0, 0), (2.2, 0), (2.7, VDD), (8.3, VDD), (9.3, 0)] if wl0_rises else [(0, 0)]
    wl0 += bump(30, wl0_late)
    waves = {
        "WL0": wl0,
        "WL1": [(0, 0)] + bump(20, wl1),
        "WL5": [(0, 0)] + bump(6, wl5_early) + [(16.3, 0), (16.9, VDD), (22.2, VDD), (22.5, 0)],
        "WL7": [(0, 0)] + bump(35, wl7),
        "RSEL0": [(0, VDD), (12.1, VDD), (12.4, 0)],
        "RSEL5": [(0, 0), (12.2, 0), (12.4, VDD)],
        "PWSB0": [(0, VDD), (30, VDD), (30.1, VDD - 0.006), (31, VDD)],
    }
    fall = [(0, VDD)] + bump(25.2, kick_high, VDD)
    if step_back:
        fall += [(26.4, 0.9), (26.9, 1.0), (27.9, 0)]
    else:
        fall += [(27.4, 0)]
    rise = bump(40.2, -kick_low) + [(43.4, VDD)]
    waves["PWSB5"] = fall + rise
    for name in [f"WL{r}" for r in range(8)] + [f"PWSB{r}" for r in range(8)] + [f"RSEL{r}" for r in range(8)]:
        level = VDD if name.startswith("PWSB") else 0
        lines.append(f"V{name} {name} VSS {pwl(waves.get(name, [(0, level)]))}")
    lines.append(f"IQ VDD VSS {pwl([(0, 0), (3, 0), (3.001, 1e-3), (4, 1e-3), (4.001, 0)])}")
    lines.append(".ends")
    return "\n".join(lines)


# build a stand-in header driver, with switch models for the kit devices of the testbench
def header(peak_high=0.012, peak_low=0.020, droop_rsel=0.030, droop_gsel=0.050):
    hdrb = [(0, VDD), (2.2, VDD), (2.7, 0), (8.2, 0), (9.2, VDD), (20.2, VDD), (20.4, 0)]
    hdrb += bump(40, peak_high) + bump(51, -peak_low) + [(70.2, 0), (70.5, VDD)]
    hdrb += bump(75, -droop_rsel, VDD) + bump(82, -droop_gsel, VDD)
    pub = [(0, VDD), (10.2, VDD), (10.4, 0), (14.3, 0), (14.7, VDD)]
    return "\n".join([
        ".subckt awakey_header_driver VDD VSS RSEL GSEL HDREN PUEN HDRB PUB",
        f"VHDRB HDRB VSS {pwl(hdrb)}",
        f"VPUB PUB VSS {pwl(pub)}",
        f"IQ VDD VSS {pwl([(0, 0), (3, 0), (3.001, 1e-3), (4, 1e-3), (4.001, 0)])}",
        ".ends",
        ".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0",
        "B1 s d I=10*(V(s)-V(d))*0.5*(1+tanh((V(s)-V(g)-0.9)/0.02))",
        ".ends",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0",
        "B1 d s I=0.0125*(V(d)-V(s))*0.5*(1+tanh((V(g)-V(s)-0.9)/0.02))",
        ".ends",
    ])


# build a stand-in timer
def timer(glitch_wlen=0.030, glitch_hdren=0.050, gsel2_stuck=False, two_faults=False, mid_levels=False):
    low, high = 0, VDD
    waves = {
        "WLEN": [(0, low), (5.2, low), (5.4, high), (11.2, high), (11.4, low)] + bump(26, glitch_wlen)
                + [(35.2, low), (35.4, high), (45.2, high), (45.4, low)],
        "HDREN": [(0, low), (5.3, low), (5.5, high), (11.4, high), (11.6, low)] + bump(28, glitch_hdren)
                 + [(60.3, low), (60.5, high), (80.3, high), (80.5, low)],
        "BLPRE": [(0, high), (5.1, high), (5.3, low), (25.3, low), (25.5, high),
                  (35.1, high), (35.3, low), (55.3, low), (55.5, high)],
        "KEEPEN": [(0, low), (5.4, low), (5.6, high), (25.5, high), (25.7, low)],
        "SAE": [(0, low), (10.0, low), (10.2, high), (25.2, high), (25.4, low),
                (43.0, low), (43.2, high), (55.2, high), (55.4, low)],
        "DONE": [(0, low), (11.0, low), (11.2, high), (25.4, high), (25.6, low),
                 (45.0, low), (45.2, high), (55.4, high), (55.6, low)],
        "P0": [(0, high), (4.2, high), (4.4, low), (85.2, low), (85.4, high)],
        "P1": [(0, low), (58.2, low), (58.4, high), (85.2, high), (85.4, low)],
        "P2": [(0, low), (4.2, low), (4.4, high), (32.2, high), (32.4, low)],
        "P3": [(0, low), (32.2, low), (32.4, high), (58.2, high), (58.4, low)],
        "GSEL1": [(0, high)],
    }
    for g in (0, 2, 3):
        waves[f"GSEL{g}"] = [(0, high), (60.3, high), (60.5, low), (80.3, low), (80.5, high)]
    if gsel2_stuck:
        waves["GSEL2"] = [(0, high)]
    if two_faults:
        waves["KEEPEN"] += [(36, low), (36.2, high), (50, high), (50.2, low)]
        waves["P0"] = [(0, high), (4.2, high), (4.4, low), (62, low), (62.2, high), (79, high), (79.2, low),
                       (85.2, low), (85.4, high)]
    if mid_levels:
        waves["GSEL3"] = [(0, high), (19, high), (19.2, high / 2), (24.8, high / 2), (25, high)] + waves["GSEL3"][1:]
        waves["WLEN"] += [(64, low), (64.2, high / 2), (77, high / 2), (77.2, low)]
    ports = "WLEN HDREN BLPRE KEEPEN SAE DONE P0 P1 P2 P3 GSEL0 GSEL1 GSEL2 GSEL3".split()
    lines = [".subckt awakey_timer VDD VSS RE A0 A1 SRD PGM " + " ".join(ports)]
    for name in ports:
        lines.append(f"V{name} {name} VSS {pwl(waves[name])}")
    lines.append(f"IQ VDD VSS {pwl([(0, 0), (6, 0), (6.001, 1e-3), (7, 1e-3), (7.001, 0)])}")
    lines.append(".ends")
    return "\n".join(lines)


def run_deck(bench, stand_in):
    with open(os.path.join(UNIT, bench)) as f:
        text = f.read().split("\n")
    deck = [text[0], f".param vdd={VDD}", stand_in] + text[1:]
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "deck.sp")
        with open(path, "w") as f:
            f.write("\n".join(deck))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=tmp)
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


passed = failed = 0


def check(case, bench, stand_in, expect, missing=()):
    global passed, failed
    print(f"running {case}", flush=True)
    figures = run_deck(bench, stand_in)
    problems = []
    for name, (value, tolerance) in expect.items():
        if name not in figures:
            problems.append(f"{name} missing")
        elif abs(figures[name] - value) > tolerance:
            problems.append(f"{name} = {figures[name]:.6g}, expected {value} +- {tolerance}")
    for name in missing:
        if name in figures:
            problems.append(f"{name} = {figures[name]:.6g}, expected no figure")
    if problems:
        failed += 1
        for problem in problems:
            print(f"  FAIL {problem}")
    else:
        passed += 1
        print("  ok")


def main():
    decoder_bench = "awakey_decoder_tb.sp"
    header_bench = "awakey_header_driver_tb.sp"
    timer_bench = "awakey_timer_tb.sp"

    # check known waveforms
    check("decoder known answer", decoder_bench, decoder(), {
        "wl_rise_ns": (0.575, 0.01), "wl_fall_ns": (1.125, 0.01), "rsel_ns": (0.305, 0.01),
        "rsel_off_ns": (0.295, 0.01), "wl5_rise_ns": (0.765, 0.01), "wl_unsel_mv": (60, 0.5),
        "pwsb_fall_ns": (2.1, 0.01), "pwsb_rise_ns": (3.0, 0.01), "pwsb_kick_mv": (8, 0.2),
        "pwsb_fall_backslope_v_per_ns": (0, 0.001), "pwsb_rise_backslope_v_per_ns": (0, 0.001),
        "pwsb_unsel_droop_mv": (6, 0.2), "wl_pulse_charge_pc": (1.0, 0.02)})
    check("header driver known answer", header_bench, header(), {
        "hdrb_fall_ns": (0.575, 0.01), "hdrb_rise_ns": (1.025, 0.01), "hdrb_header_fall_ns": (0.575, 0.01),
        "ht_rise_ns": (0.37, 0.015), "pub_fall_ns": (0.305, 0.01), "pub_rise_ns": (0.585, 0.01),
        "prog_current_ma": (61.6, 0.5), "ht_prog_min_v": (1.663, 0.005), "hdrb_prog_peak_mv": (20, 0.5),
        "hdrb_desel_droop_mv": (50, 0.5), "read_charge_pc": (1.0, 0.02)})
    check("timer known answer", timer_bench, timer(), {
        "logic_errors": (0, 0), "wlen_ns": (0.225, 0.01), "hdren_ns": (0.325, 0.01), "blpre_ns": (0.125, 0.01),
        "keepen_ns": (0.425, 0.01), "sae_ns": (5.025, 0.01), "done_ns": (6.025, 0.01), "settle_ns": (1.0, 0.01),
        "wlen_close_ns": (0.2, 0.01), "hdren_close_ns": (0.4, 0.01), "sae_fall_ns": (0.225, 0.01),
        "done_fall_ns": (0.425, 0.01), "blpre_rise_ns": (0.325, 0.01), "keepen_fall_ns": (0.525, 0.01),
        "enable_glitch_mv": (50, 0.5), "state_sae_ns": (8.025, 0.01), "state_done_ns": (10.025, 0.01),
        "read_charge_pc": (1.0, 0.02)})

    # check the worst of unequal values in every position
    rotations = [(0.010, 0.020, 0.060, 0.040), (0.060, 0.040, 0.010, 0.020),
                 (0.010, 0.060, 0.020, 0.040), (0.020, 0.010, 0.040, 0.060)]
    for n, (a, b, c, d) in enumerate(rotations[1:], start=2):
        check(f"decoder unselected worst, order {n}", decoder_bench,
              decoder(wl0_late=a, wl1=b, wl7=c, wl5_early=d), {"wl_unsel_mv": (60, 0.5)})
    check("decoder kick worst, swapped", decoder_bench, decoder(kick_high=0.005, kick_low=0.008),
          {"pwsb_kick_mv": (8, 0.2)})
    check("header worst, swapped", header_bench, header(peak_high=0.020, peak_low=0.012,
                                                         droop_rsel=0.050, droop_gsel=0.030),
          {"hdrb_prog_peak_mv": (20, 0.5), "hdrb_desel_droop_mv": (50, 0.5)})
    check("timer glitch worst, swapped", timer_bench, timer(glitch_wlen=0.050, glitch_hdren=0.030),
          {"enable_glitch_mv": (50, 0.5)})

    # check faults that the testbenches must catch
    check("decoder power gate steps back", decoder_bench, decoder(step_back=True),
          {"pwsb_fall_backslope_v_per_ns": (0.2, 0.01)})
    check("timer group select stuck high", timer_bench, timer(gsel2_stuck=True), {"logic_errors": (1, 0)})
    check("timer two wrong levels", timer_bench, timer(two_faults=True), {"logic_errors": (2, 0)})
    check("timer outputs at half supply", timer_bench, timer(mid_levels=True), {"logic_errors": (2, 0)})
    check("decoder word line never rises", decoder_bench, decoder(wl0_rises=False),
          {"wl5_rise_ns": (0.765, 0.01)}, missing=("wl_rise_ns", "wl_fall_ns"))
    check("decoder block missing", decoder_bench, "", {}, missing=("wl_rise_ns", "wl_unsel_mv", "pwsb_fall_ns"))
    check("timer block missing", timer_bench, "", {}, missing=("logic_errors", "sae_ns"))

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
