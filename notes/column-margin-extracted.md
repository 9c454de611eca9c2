# Margin bench cannot take the extracted column

## Failure

With the layout listed in signoff/otp_column.toml, `signoff sim signoff/otp_column.toml margin --corner tt` stopped in every one of its 40 samples within 2 s, before any simulation, with "the column netlist has no subcircuit otp_cell".

## Cause

tools/margin.py builds its array with tools/pattern.py, which replaces the fuses of each otp_cell instance of a hierarchical column. signoff hands the bench the extracted column, which is flat, has no otp_cell and numbers its devices afresh.

## Fix

tools/pattern.py now finds the fuses of a flat column by their nets (gate on an SL, well and source on a cell node), and fails unless it replaced exactly as many devices as the pattern blows. Its tests read a flat extracted column and a garbled one (tests/cases/extracted_column.spice and extracted_column_garbled.spice). The margin bench builds its column that way, with the real WL drivers and VPP switch around it (notes/margin-bench-drivers.md).

In the CI run of 2026-12-23 at commit 7a7c388, the dline_margin row was met on the extracted column at every corner with 40 seeds. signoff/otp_column.toml passed.

| Corner | Least margin | Greatest margin |
|---|---|---|
| tt | 563.3 mV | 583.2 mV |
| ss_cold | 503.7 mV | 525.3 mV |
| ff_hot | 619.1 mV | 641.9 mV |
| sf_cold | 481.1 mV | 508.1 mV |
| fs_hot | 481.6 mV | 512.6 mV |
