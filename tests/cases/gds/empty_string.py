#!/usr/bin/env python3
# GDS stream with a string record of no characters
#
# Writes empty_string.hex beside this script: a library "cases" with one structure "text" that
# holds one TEXT on 67/5 at (0, 0) whose STRING record has a length of 4, its header alone.
# gds21 0.2.0 panics on such a record. Each record takes one line, in hex, with its name.
import pathlib
import struct


def real8(value):
    # Excess-64 base-16 exponent over a 56-bit fraction, as GDS stores a positive real
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return struct.pack(">Q", (exponent << 56) | round(value * 2**56))


def record(kind, data_type, data=b""):
    return struct.pack(">HBB", 4 + len(data), kind, data_type) + data


def shorts(*values):
    return struct.pack(">" + "h" * len(values), *values)


epoch = shorts(1970, 1, 1, 0, 0, 0) * 2
records = [
    ("HEADER", record(0x00, 0x02, shorts(3))),
    ("BGNLIB", record(0x01, 0x02, epoch)),
    ("LIBNAME", record(0x02, 0x06, b"cases\0")),
    ("UNITS", record(0x03, 0x05, real8(1e-3) + real8(1e-9))),
    ("BGNSTR", record(0x05, 0x02, epoch)),
    ("STRNAME", record(0x06, 0x06, b"text")),
    ("TEXT", record(0x0C, 0x00)),
    ("LAYER", record(0x0D, 0x02, shorts(67))),
    ("TEXTTYPE", record(0x16, 0x02, shorts(5))),
    ("XY", record(0x10, 0x03, struct.pack(">ii", 0, 0))),
    ("STRING", record(0x19, 0x06)),
    ("ENDEL", record(0x11, 0x00)),
    ("ENDSTR", record(0x07, 0x00)),
    ("ENDLIB", record(0x04, 0x00)),
]

lines = [
    "# GDS stream whose TEXT has a STRING record of no characters, one record a line in hex; "
    "written by tests/cases/gds/empty_string.py"
]
for name, data in records:
    lines.append(f"{data.hex():<64} {name}")
output = pathlib.Path(__file__).with_name("empty_string.hex")
output.write_text("\n".join(lines) + "\n")
print(f"empty_string.py: wrote {output}")
