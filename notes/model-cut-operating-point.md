# Model mismatch deck fell into a transient operating point at sf_cold

## Failure

The first run of the model bench at sf_cold (`signoff sim signoff/hulotp.toml model --corner sf_cold -j 1`) did not finish its mismatch deck within two minutes of CPU time, against 37 s at tt. Run by hand, the deck printed "singular matrix: check node n.xq24_mpug2.nsg13_hv_pmos#GP" and then "Transient op started".

## Cause

The SL pull-down cut of each of the 32 cell paths follows SLG through every stack of the column driver, so it also holds the off pull-up stack (MPUG1 to MPUG3) and the VI stack. At -40 C both devices of such a stack are off, their middle node floats, and the matrix is singular. gmin stepping and source stepping both failed and ngspice fell back to a transient operating point.

## Fix

The block, column and mismatch decks of the model bench now carry `.option rshunt=1e12`, as the whole-macro benches do. The mismatch deck then ran in 21 s at sf_cold by hand, and the whole bench in 58 s of CPU time. The shunt draws at most 1.3 pA a node, against BL leakage tables in the picoampere to nanoampere range and cell currents of microamperes.
