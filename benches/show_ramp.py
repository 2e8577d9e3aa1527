#!/usr/bin/env python3
"""Prints the codes of the flash bench's 256-conversion ramp from its flash.json."""
import json
import sys

sys.path.insert(0, __file__.rsplit("/", 2)[0])
from meas import ramp  # noqa: E402

r = json.load(open(sys.argv[1]))
for i, c in enumerate(r["ramp_codes"]):
    print(f"step {i:3d}  vin {ramp.step_mv(i):+9.4f} mV  code {c}")
print(f"corner {r['corner']}: trim codes {r['codes']}, transitions (mV) "
      + " ".join(f"{t:+.2f}" for t in r["transitions_mv"])
      + f", code faults {r['code_faults']}, worst transition error {r['trim_error_mv']:.2f} mV")
