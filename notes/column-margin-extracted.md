# Margin bench cannot take the extracted column

## Failure

With the layout listed in signoff/otp_column.toml, `signoff sim signoff/otp_column.toml margin --corner tt` stopped in every one of its 40 samples within 2 s, before any simulation, with "the column netlist has no subcircuit otp_cell".

## Cause

tools/margin.py builds its array with tools/pattern.py, which replaces the fuses of each otp_cell instance of a hierarchical column. signoff hands the bench the extracted column, which is flat, has no otp_cell and numbers its devices afresh.

## Fix

Open. The plan has the generator find the fuses by their nets (gate on an SL, well on a cell node, as in x1_node), and that work is under way on the benches. Until then the dline_margin row has no figure from the drawn column.
