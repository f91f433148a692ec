#!/usr/bin/env python3
"""Writes circuit/ldo_caps.sp: cf = 3 cc from one cap_cmim unit."""
from pathlib import Path

CC_UNITS = 48
CF_UNITS = 3 * CC_UNITS
UNIT = "w=25u l=25u"

lines = ["* ldo_caps: compensation array, written by circuit/gen_caps.py",
         ".subckt ldo_caps VOUT BUF CXC CFN V1 VSS",
         "",
         f"* cf: {CF_UNITS} units, top plates on cxf"]
lines += [f"XCF{i} CXF VOUT cap_cmim {UNIT}" for i in range(1, CF_UNITS + 1)]
lines += ["XRZF CXF CFN VSS rppd w=1u l=173u b=0                       $ rzf 45 kohm",
          "",
          f"* cc: {CC_UNITS} units, top plates on v1"]
lines += [f"XCC{i} V1 CXC cap_cmim {UNIT}" for i in range(1, CC_UNITS + 1)]
lines += ["XCS CXC BUF cap_cmim w=13u l=13u                            $ cs bypasses rzc above ~0.5 MHz",
          ".ends ldo_caps", ""]
Path(__file__).with_name("ldo_caps.sp").write_text("\n".join(lines))
