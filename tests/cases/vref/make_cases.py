#!/usr/bin/env python3
"""Writes the garbled Vref tables from table_tt.log."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
rows = (HERE / "table_tt.log").read_text().splitlines()
first = next(index for index, row in enumerate(rows) if row.startswith("vref_code 20 "))

swapped = list(rows)
swapped[first] = "vref_code 20 " + rows[first + 1].split()[2]
swapped[first + 1] = "vref_code 21 " + rows[first].split()[2]
(HERE / "table_swapped.log").write_text("\n".join(swapped) + "\n")

garbled = list(rows)
garbled[first] = garbled[first].replace(".0", ".O", 1)
(HERE / "table_garbled.log").write_text("\n".join(garbled) + "\n")
