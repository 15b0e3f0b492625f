"""Core decision runs on the gm and function benches"""

import argparse
import os
import re
import shutil
import subprocess
import sys

# res_high_po at 27 C, from the kit's scalable card: body from tnom 30 C, head with no TC
HIGH_SHEET = 325.0
HIGH_HEAD = 345.8312
HIGH_TC1, HIGH_TC2 = 5.14e-4, 1.22e-6
GENERIC_SHEET = 48.2
GENERIC_WIDTH = 3.5
TOTAL_OHMS = {"ground": 69566.0}   # 1.00 uA at tt with M1 at W/L 8, L = 5.13 um, 16x self-cascode

# the kit's commented head card, for the head-TC estimate only
HEAD_TC1, HEAD_TC2 = -4.3e-4, 12e-6

HEADTC_SUBCKT = """
.subckt savir_hpo_headtc r0 r1 b w=1 l=1
.param weff = {w-0.001-0.0672*max(0.69-w,0)}
rhead r0 rb rhead_tc w = {weff+0.1558} l = 1
rbody rb r1 rbody_tc w = {weff} l = {l+0.247}
.model rhead_tc r rsh = {345.8312*sw_poly_head_res} tc1 = -4.3e-4 tc2 = 12e-6 tnom = 30
.model rbody_tc r rsh = {sw_sky130_fd_pr__res_high_po_rs} tc1 = 5.14e-4 tc2 = 1.22e-6 tnom = 30
.ends savir_hpo_headtc
"""


def segment_ohms(width, length):
    """Return one res_high_po segment's resistance at 27 C and its head share."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    body = HIGH_SHEET * (length + 0.247) / weff * (1 + HIGH_TC1 * -3 + HIGH_TC2 * 9)
    head = HIGH_HEAD / (weff + 0.1558)
    return body + head, head / (body + head)


def generic_ohms(width, length):
    return GENERIC_SHEET * length / (width - 0.056)


def core_variant(source, share, width, segment, bulk, head_tc, r2_segments=8):
    """Return the core netlist with R1, R2 and M2's bulk replaced."""
    total = TOTAL_OHMS[bulk]
    ohms, _ = segment_ohms(width, segment)
    count = round((1 - share) * total / ohms)
    r2_total = total - count * ohms
    device = "savir_hpo_headtc" if head_tc else "sky130_fd_pr__res_high_po"

    # replace the R1 rows and R2 with a flat string
    lines = []
    previous = "ns"
    for index in range(count):
        following = "nr" if index == count - 1 else f"rs{index}"
        lines.append(f"xr1_{index} {previous} {following} VSS {device} w={width} l={segment}")
        previous = following
    r2_length = r2_total / r2_segments * (GENERIC_WIDTH - 0.056) / GENERIC_SHEET
    previous = "nr"
    for index in range(r2_segments):
        following = "VSS" if index == r2_segments - 1 else f"r2s{index}"
        lines.append(f"xr2_{index} {previous} {following} sky130_fd_pr__res_generic_po w={GENERIC_WIDTH} "
                     f"l={r2_length:.3f}")
        previous = following
    start = source.index(".subckt savir_core ")
    core = re.sub(r"^xr1a .*?\n(?:xr2\w* [^\n]*\n)+", "\n".join(lines) + "\n", source[start:], flags=re.S | re.M)
    if core == source[start:]:
        sys.exit("decide_core.py: the core's resistor lines were not found")

    extra = HEADTC_SUBCKT if head_tc else ""
    return source[:start] + extra + core, count, r2_total / total


def run_bench(root, bench, corner, pattern):
    # The rewritten core exists only as a schematic, so the drawn cells' extraction must not stand in.
    result = subprocess.run(["signoff", "sim", "signoff/savir.toml", bench, "--corner", corner, "--schematic"],
                            cwd=root, capture_output=True, text=True)
    match = re.search(pattern, result.stdout)
    if not match:
        sys.exit(f"{bench} bench failed at {corner}:\n{result.stdout}\n{result.stderr}")
    return [float(value) for value in match.groups()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", help="a scratch clone of the project; its core is rewritten")
    parser.add_argument("--shares", default="0.035")
    parser.add_argument("--widths", default="1.41")
    parser.add_argument("--segments", default="2")
    parser.add_argument("--bulks", default="ground", choices=sorted(TOTAL_OHMS))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--head-tc", action="store_true", help="give the R1 heads the kit's commented TC")
    arguments = parser.parse_args()

    path = os.path.join(arguments.root, "cells", "savir_core.spice")
    original = open(path).read()
    shutil.copy(path, path + ".orig")
    print("bulk    width  segment  heads  count  r2_share  corner   drift_pct  gm_us   iout_ua", flush=True)
    try:
        for bulk in arguments.bulks.split(","):
            for width in (float(value) for value in arguments.widths.split(",")):
                for segment in (float(value) for value in arguments.segments.split(",")):
                    for share in (float(value) for value in arguments.shares.split(",")):
                        text, count, r2_share = core_variant(original, share, width, segment, bulk, arguments.head_tc)
                        with open(path, "w") as handle:
                            handle.write(text)
                        head_share = segment_ohms(width, segment)[1]
                        for corner in arguments.corners.split(","):
                            drift, gm = run_bench(arguments.root, "gm", corner,
                                                  r"drift_pct=([\d.eE+-]+), gm_us=([\d.eE+-]+)")
                            current = run_bench(arguments.root, "function", corner, r"iout_ua=(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")[0]
                            print(f"{bulk:7} {width:5.2f} {segment:8.2f} {head_share:6.3f} {count:6} {r2_share:9.3f}  "
                                  f"{corner:8} {drift:9.3f}  {gm:6.3f}  {current:7.4f}", flush=True)
    finally:
        shutil.move(path + ".orig", path)


if __name__ == "__main__":
    main()
