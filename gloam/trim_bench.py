"""The trim bench: runs the trim procedure on the transistors, then checks the chosen code.

Run by signoff as a command bench, once a corner and mismatch sample, with $SIGNOFF_HEADER (models,
seed, corner) and $SIGNOFF_NETLIST (the leaf cells). Every deck it writes holds the same netlist but
for the code, so every run of one sample draws the same mismatch.

1. Trim at 27 C, VIN = 1.8 V, 1 mA load: the procedure of gloam.trim reads VOUT at code 16, picks,
   applies and verifies a code.
2. At that code, VOUT at VIN 1.6 and 3.3 V, load 0 and 50 mA, -40, 27 and 85 C (12 operating points).
Prints vout_untrimmed_mv (VOUT - 1.200 V at code 16, trim conditions), trim_code and vout_err_mv
(the worst |VOUT - 1.200 V| of step 2). Exits non-zero when a simulation fails.
"""

import os
import sys

from gloam import spice, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_POINT = (27.0, 1.8, 1e-3)                 # temperature (C), VIN (V), load (A)
CHECK_POINTS = [(temp, vin, load) for temp in (-40.0, 27.0, 85.0)
                for vin in (1.6, 3.3) for load in (0.0, 50e-3)]


def deck(code, points):
    """A deck that solves the operating point at each (temp, vin, load) with the given code."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        f"* gloam-rail trim bench, code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuit/ldo_top.sp",
        f".include {ROOT}/circuit/wireload.sp",
        f".include {ROOT}/bench/fixture.sp",
        f".include {ROOT}/bench/optran.sp",
        f".include {ROOT}/bench/opguess.sp",
        f"VSUP VS 0 DC {points[0][1]}",
        f"XF VS VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_fixture code={code} cout=4.7u",
        "XDUT VIN 0 VOUT VREF IBIAS T0 T1 T2 T3 T4 EN ldo_top",
        f"ILOAD VOUT 0 DC {points[0][2]}",
        ".control",
        "set num_threads=1",
    ]
    for k, (temp, vin, load) in enumerate(points):
        lines += [
            f"option temp={temp}",
            f"alter vsup dc={vin}",
            f"alter iload dc={load}",
            "op",
            f'echo "vout_{k} = $&v(vout)"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def solve(code, points, tag):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figs = spice.run(deck(code, points), folder, tag)
    return [trim.parse_reading(figs.get(f"vout_{k}"), f"VOUT at code {code}, point {k}")
            for k in range(len(points))]


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if var not in os.environ:
            print(f"trim_bench: {var} is not set (run through signoff)", file=sys.stderr)
            return 2
    # the first reading is the trim point alone; each later one solves the check points in the same run
    checks = {}
    readings = []

    def read(code):
        readings.append(code)
        if len(readings) == 1:
            return solve(code, [TRIM_POINT], f"trim_code{code}")[0]
        values = solve(code, [TRIM_POINT] + CHECK_POINTS, f"check_code{code}")
        checks[code] = values[1:]
        return values[0]

    try:
        result = trim.trim(read)
        vout = checks[result["code"]]
    except (spice.SpiceError, trim.TrimError) as exc:
        print(f"trim_bench: {exc}", file=sys.stderr)
        return 1
    print(f"vout_untrimmed_mv = {(result['vout16'] - trim.TARGET) * 1e3:.4f}")
    print(f"trim_code = {result['code']}")
    print(f"vout_trimmed_27c_mv = {(result['vout'] - trim.TARGET) * 1e3:.4f}")
    for (temp, vin, load), v in zip(CHECK_POINTS, vout):
        tname = f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"
        vname = f"{vin:g}".replace(".", "v")
        print(f"vout_{tname}_{vname}_{load * 1e3:g}ma_v = {v:.5f}")
    print(f"vout_err_mv = {max(abs(v - trim.TARGET) for v in vout) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
