"""Pump table for Icarus"""
# Icarus 13 has no unpacked array parameters, so the simulators read a copy of
# rtl/pump_table.svh whose two tables are initialised variables; Yosys reads the original.
import re
import sys

PATTERN = re.compile(r"^localparam logic \[3:0\] (PUMP_CODE_[IP]) \[0:7\] = '\{((?:\s*4'd\d+\s*,){7}\s*4'd\d+\s*)\};\s*$")


def main(source, target):
    # Read the generated table
    with open(source) as handle:
        lines = handle.read().splitlines()
    out = []
    found = set()
    for line in lines:
        match = PATTERN.match(line)
        if match:
            name, values = match.groups()
            out.append(f"logic [3:0] {name} [0:7] = '{{{values}}};")
            found.add(name)
        elif line.startswith("localparam"):
            sys.exit(f"pump_table_icarus: unparsed line in {source}: {line}")
        else:
            out.append(line)
    # Fail unless both tables were converted
    if found != {"PUMP_CODE_I", "PUMP_CODE_P"}:
        sys.exit(f"pump_table_icarus: {source} lacks {sorted({'PUMP_CODE_I', 'PUMP_CODE_P'} - found)}")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"pump table for Icarus: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pump_table_icarus.py SOURCE TARGET")
    main(sys.argv[1], sys.argv[2])
