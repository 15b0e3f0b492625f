"""Core decision runs: M2 bulk connection and R2 share, on the gm bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys

SEGMENT_OHMS = {2: 1029.4, 5: 2004.0}   # res_high_po w=1 at 27 C, body plus head
R2_OHMS_PER_UM = 51.06                  # res_generic_po w=1 at 27 C
TOTAL_OHMS = {"ground": 69200.0, "well": 83200.0}   # about 1.00 uA at tt for each bulk


def core_variant(source, share, segment, bulk):
    """Return the core netlist with R1, R2 and M2's bulk replaced."""
    total = TOTAL_OHMS[bulk]
    count = round((1 - share) * total / SEGMENT_OHMS[segment])
    body = source[:source.index(".subckt savir_core ")]
    core = source[source.index(".subckt savir_core "):]

    # replace the R1 rows and R2 with a flat string
    lines = []
    previous = "ns"
    for index in range(count):
        following = "nr" if index == count - 1 else f"rs{index}"
        lines.append(f"xr1_{index} {previous} {following} VSS sky130_fd_pr__res_high_po w=1 l={segment}")
        previous = following
    if share > 0:
        lines.append(f"xr2 nr VSS sky130_fd_pr__res_generic_po w=1 l={share * total / R2_OHMS_PER_UM:.2f}")
    else:
        lines.append("vr2 nr VSS 0")
    core = re.sub(r"xr1a .*?\nxr2 [^\n]*\n", "\n".join(lines) + "\n", core, flags=re.S)

    # move M2 into its own well, bulk on its source
    if bulk == "well":
        core = re.sub(r"^(xm2[a-h] n2 VGN2 ns) VSS", r"\1 ns", core, flags=re.M)
    return body + core


def run_gm(root, corner):
    result = subprocess.run(["signoff", "sim", "signoff/savir.toml", "gm", "--corner", corner],
                            cwd=root, capture_output=True, text=True)
    match = re.search(r"gm \S+: drift_pct=([\d.eE+-]+), gm_us=([\d.eE+-]+)", result.stdout)
    if not match:
        sys.exit(f"gm bench failed at {corner}:\n{result.stdout}\n{result.stderr}")
    return float(match.group(1)), float(match.group(2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", help="a scratch clone of the project; its core is rewritten")
    parser.add_argument("--shares", default="0,0.05,0.1,0.2")
    parser.add_argument("--segments", default="2")
    parser.add_argument("--bulks", default="ground,well")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args()

    path = os.path.join(arguments.root, "cells", "savir_core.spice")
    original = open(path).read()
    shutil.copy(path, path + ".orig")
    print("bulk    segment_um  r2_share  corner   drift_pct  gm_us")
    try:
        for bulk in arguments.bulks.split(","):
            for segment in (int(value) for value in arguments.segments.split(",")):
                for share in (float(value) for value in arguments.shares.split(",")):
                    with open(path, "w") as handle:
                        handle.write(core_variant(original, share, segment, bulk))
                    for corner in arguments.corners.split(","):
                        drift, gm = run_gm(arguments.root, corner)
                        print(f"{bulk:7} {segment:10} {share:9.2f}  {corner:8} {drift:9.3f}  {gm:6.3f}", flush=True)
    finally:
        shutil.move(path + ".orig", path)


if __name__ == "__main__":
    main()
