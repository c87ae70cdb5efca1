"""Trim a gm bench log to a test case"""

import re
import sys

FIGURES = ("idd_ua", "itail_ua", "phase_g_deg", "g400_us", "gout400_ns", "yres_re_ns", "ydc_re_ns",
           "g_us", "g_tuned_us", "fres_hz", "rout_mohm", "rz_g", "tune_steps", "op_count")

# ngspice's lines that mark each analysis and its fallbacks for the operating point
ANALYSIS = re.compile(r"^(Doing analysis at TEMP|Note: Starting|Note: Source stepping|Warning: .*stepping"
                      r"|Note: Transient op)")


def trim(text, copies=("xdut1", "xdut2")):
    keep = ["* Written by tests/cases/trim_gm_log.py from a gm bench log at tt"]
    keep += [line for line in text.splitlines()
             if re.match(rf"^({'|'.join(FIGURES)}) = ", line) or ANALYSIS.match(line)]
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[:1] == ["device"] and any(f".{copy}." in line for copy in copies):
            block = [line]
            for row in lines[index + 1:]:
                if not row.strip():
                    break
                block.append(row)
            keep += [*block, ""]
    return "\n".join(keep) + "\n"


if __name__ == "__main__":
    sys.stdout.write(trim(open(sys.argv[1]).read()))
