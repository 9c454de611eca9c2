# Error model of the read

The model integrates the two nodes of a read, BL and DLINE, joined by the isolation device:

    C_BL dV_BL/dt = -I_cell(V_BL, R) - I_leak(V_BL) + I_iso(V_DL, V_BL)
    C_DL dV_DL/dt =  I_load(V_DL)   - I_iso(V_DL, V_BL)

Both nodes start from their precharge levels at edge 1. The cell current starts when the word line crosses VDD/2, and the run ends at the SAENB edge. A 0 (a cell blown on SLG through R) and a 1 (an intact cell) give two DLINE levels, and the margin is the smaller of their distances from the trip point. The code is in model/ (equations.py holds the equations, tables.py the reading of the tables).

I_cell is solved from its parts at each V_BL. The SL pull-down sets V_SL for a current I, the fuse adds I R, and the access device must carry I from V_BL to the cell node. The model therefore takes any R, and the sweep needs no new simulation.

## Tables

The model bench (`model` in signoff/hulotp.toml, model/bench.py) makes every table at the corner of its run, from the extracted column and the schematic drivers in $SIGNOFF_NETLIST.

| Table | Block simulation |
|---|---|
| I_access(V_BL, V_node) | access device of row 0 cut from the column, gate at the WL level of the read, DC sweep of both terminals |
| I_pulldown(V_SL) | the column driver's devices on SLG, gates at their read levels, DC sweep of SLG |
| I_iso(V_DL, V_BL) | isolation device cut from the column, DC sweep of both terminals |
| I_load(V_DL) | DLINE precharge and load cut from the column, DC sweep |
| I_leak(V_BL) | everything on BL but the isolation device and the cell being read (fifteen off cells with their fuses, BL precharge, the driver's BL devices), DC sweep |
| C_BL, C_DL | whole column and driver at the read bias, AC at 1 MHz at seven DC levels of each line |
| trip point | whole column, DLINE swept with SAENB low, DOUT at VDD/2 |

The bias levels of the cut devices (WL, SL levels, the driver's inner nodes) and the edge times are taken from the bench's own transistor read, just before SAENB falls. That read is the margin deck of tools/margin.py with the drivers from $SIGNOFF_NETLIST, and it also writes BL, DLINE, SAENB, WL0, WL1 and DOUT to model_read.txt for the datasheet. The tables go to model_tables.json in the run folder.

## Spread and error probability

One deck loads the kit's mismatch sections (mos_*_mismatch) with seed 11 and holds 32 copies each of the sense amplifier and latch, the cell path (isolation, access device, 10 kOhm fuse and SL pull-down) and the DLINE load. The trip point of each sense amplifier comes from a DC sweep, and the currents of the paths and loads from the operating point with DLINE at the trip point. A sigma of 0 fails the bench. The spread of a DLINE level is the model's own response to one sigma of the path current and one sigma of the load current, so it grows as R moves the 0 towards the trip point.

The noise of the decision is an estimate, since ngspice's devices are silent in transient. The output noise of the sense amplifier from .noise at its trip point is referred to DLINE through its gain and added to kT/C of DLINE. It is 0.66 mV to 0.86 mV, against a trip-point sigma of about 7 mV.

The error probability of a bit is the worse of the 0 and the 1, from the normal log-tail of its margin over the root sum of squares of the trip, level and noise sigmas. r_max_kohm is the largest R whose error probability is at most 1e-9.

## Results

`signoff sim signoff/hulotp.toml model --corner X -j 1` at commit a5d68c4, extracted column and schematic drivers, runs in /work/runs/model/final. The margins are at 10 kOhm without mismatch.

| Corner | Model margin | Transistor margin | agree_pct | trip_sigma_mv | log10_p_error_30k | r_max_kohm | CPU |
|---|---|---|---|---|---|---|---|
| tt | 568.7 mV | 576.6 mV | 1.38 | 6.89 | -1277 | 138.4 | 70 s |
| ss_cold | 525.0 mV | 517.6 mV | 1.43 | 6.86 | -1011 | 74.3 | 55 s |
| ff_hot | 623.7 mV | 632.5 mV | 1.39 | 7.13 | -1431 | 198.6 | 58 s |
| sf_cold | 515.0 mV | 495.3 mV | 3.98 | 6.63 | -1186 | 85.8 | 59 s |
| fs_hot | 485.1 mV | 494.8 mV | 1.98 | 6.98 | -909 | 140.1 | 59 s |

The model's 0 level lies about 8 mV above the transistors' and its 1 level about 20 mV above, because the model leaves out the charge that the control edges (DLPREB and LOADB at edge 1, SAENB at the decision) couple onto DLINE. At sf_cold the 1 sets the transistors' margin, which gives the largest disagreement.

At 10 kOhm both lines have settled, so the agreement there says little about the slope of the read. We therefore ran the bench's transistor read by hand (ngspice on its model_read.sp, with the blown fuses of model_array.spice set to another value) near the edge of the curve. These are outside signoff and outside CI.

| Corner | R | DLINE of the 0, transistors | DLINE of the 0, model |
|---|---|---|---|
| sf_cold | 60 kOhm | 160.6 mV | 161.7 mV |
| sf_cold | 80 kOhm | 261.8 mV | 270.4 mV |
| ss_cold | 63 kOhm | 192.8 mV | 192.0 mV |
| ss_cold | 79 kOhm | 471.6 mV | 421.4 mV |

The planted fault (tests/faults/slg_pulldown_on_pda.patch) leaves SLG floating in a read at A0=1. Applied to a copy of the tree and run with signoff sim, it printed r_max_kohm = 0 at sf_cold and ff_hot, so the project row model_rmax (at least 10 kOhm at every corner) fails. At sf_cold the model and the transistors agreed that the 0 does not fall (1080 mV and 1059 mV, agree_pct 4.18). At ff_hot the transistors' 0 fell to 574 mV while the model's stayed at VDD (agree_pct 1010), because the SL capacitance, which the model leaves out, took the cell current for part of the read.
