#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py
# Sequencer through the OpenROAD flow, with its figures
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rssi.flow_reports import figures           # noqa: E402
from rssi.spicedata import BenchDataError, report   # noqa: E402

WORK = ROOT / "build" / "flow"
RUN = Path("ihp-sg13g2") / "rssi_sequencer" / "base"
THREADS = 2


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BenchDataError("FLOW_HOME does not name the OpenROAD flow")

    # every run starts from nothing, so no stale report is ever read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}",
               "finish", "drc"]
    log_path = WORK / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log_path.read_text().splitlines()[-20:]
        print("\n".join(tail))
        raise BenchDataError(f"the flow stopped with exit code {result.returncode}, see {log_path}")


def main():
    run_flow()
    values, parts, chip_rules = figures(WORK / "reports" / RUN, WORK / "logs" / RUN)

    for name, value in parts.items():
        print(f"# {name:42s} {value}")
    if chip_rules:
        print(f"# chip-level density rules, not counted: {' '.join(sorted(set(chip_rules)))}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    report(main)
