"""False-alarm bench: one 10 pF conversion at a supply and temperature extreme, and one at 1.2 V and 27 C.

Run from the project root as 'python3 -m allodet.false_alarm' with the SIGNOFF_ variables set.
"""

import sys

from allodet import measure, runs

NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27.0


def main():
    bench = runs.Bench()
    folder, header, netlist, vdd, temp = bench.folder, bench.header, bench.netlist, bench.vdd, bench.temp
    extreme = runs.conversions(folder, header, netlist, vdd, temp, "extreme")
    nominal = runs.conversions(folder, header, netlist, NOMINAL_VDD, NOMINAL_TEMP, "nominal")
    if not extreme or not nominal:
        raise measure.TableError("a run ended without a valid conversion")
    print(f"count_extreme = {extreme[0].count}")
    print(f"count_nominal = {nominal[0].count}")
    print(f"max_shift_counts = {measure.shift(extreme[0].count, nominal[0].count)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, measure.TableError) as error:
        print(f"error: false_alarm: {error}", file=sys.stderr)
        sys.exit(1)
