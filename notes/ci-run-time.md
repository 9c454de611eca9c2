# Whole sign-off run too long for CI

## Failure

The CI run of the project stopped at its limit of 7200 s before `signoff run` ended. We estimated the whole run at about 35 CPU hours, against the plan's 200 CPU minutes.

## Cause

We measured where the time goes with the benches run by hand, one thread each, up to eight at once on the 8 cores of this machine.

- The kit's PSP model costs about 11 us for each device and Newton iteration (a chain of six kit inverters, 1592 iterations in 0.21 s). The macro has about 3550 MOS devices (sequencer 1194, column drivers 1232, array and column periphery about 640, row decoder 228, word-line drivers 144, VPP switch 94, inhibit 13), so one iteration takes about 40 ms, and the load of the devices is about 89 % of a run.
- Most time points sit at clock edges. In the program bench at reltol 1e-4 a 100 ns clock cycle takes about 135 time points, 55 of them in the first nanosecond after the rising edge and 39 around the falling edge, while the sequencer's flip-flops and gates switch. A read cycle of 5 ns takes about 50.
- A looser tolerance halves the time points but the runs then stop with a timestep too small at a clock edge of the sequencer (table below). The node that ngspice names is always `_022_`, the first node of the sequencer's netlist, so the name does not point at the cause.

| Run (one thread) | Options | Result |
|---|---|---|
| read, 0 to 420 ns | gear, reltol 1e-4 | ends, about 1800 s (150 ns took 647 s) |
| read, 0 to 420 ns | gear, reltol 1e-3, abstol 1e-10 | ends, 1060 s, 4152 points |
| read, 0 to 420 ns | gear, reltol 1e-4, trtol 70 | ends, 844 s, 4151 points |
| read, 0 to 420 ns | trap, reltol 1e-3 | ends, 943 s, 3310 points |
| read, 0 to 420 ns | gear, reltol 3e-4 | ends, 1401 s, 6229 points |
| read, 0 to 420 ns | gear or trap, reltol 1e-3, cshunt 0.1 fF | stops at 214 ns and at 99 ns |
| program, 0 to 4 us | gear, reltol 1e-4 | ends, 996 s, 5384 points |
| program, 0 to 4 us | gear, reltol 1e-3 | stops at 1.96 us |
| program, 0 to 4 us | trap, reltol 1e-3 | stops at 0.66 us |
| program, 0 to 4 us | gear, reltol 1e-4, trtol 70 | stops at 3.56 us |
| sequencer alone, program stimulus, 8 runs | gear, reltol 1e-3, rail tied to VDD | 8 of 8 end |
| sequencer alone, program stimulus, 5 runs | the same with a 1 Ohm strap in its rail | 5 of 5 stop at 3.46 us |
| program, 0 to 0.78 us | gear, reltol 1e-3, straps replaced by ammeters | stops at 0.78 us |

The eight runs of the sequencer alone differ only in a capacitance of 0.500 fF to 0.507 fF on CLK, so each takes its own time steps.

## Fix

We made these changes.

- The program and program_full benches run the sequencer's gate netlist in Icarus through ngspice's d_cosim, with bridges at VDD/2 and 100 ps output edges. With the sequencer's outputs replayed from a transistor run, the first 4 us of the program bench took 316 s at reltol 1e-4 and 168 s at reltol 1e-3 (against 996 s), and ended at reltol 1e-3 too. The co-simulated program_full run at ff_hot and VPPE 3.46 V gave 1.7549 V on the unselected fuses, against 1.7548 V at transistor level, in 9 minutes against 55. The co-simulated program run at tt and VPPE 3.14 V gave 3.1188 V on the selected fuse and 1.5879 V on the unselected fuses, against 3.1186 V and 1.5879 V at transistor level (signoff sim, one run each, transistor level at reltol 1e-4).
- The read bench and both runs of the wr bench take the gate netlist in Icarus first, and the kit cells when that run stops early (notes/bench-operating-point-cold.md). The iread and standby benches keep the kit cells, where the logic's current counts.
- The program benches and the first try of the read and wr benches run gear at reltol 1e-3. The read bench at tt took 47 minutes at reltol 1e-3 with the kit cells, against 96 at reltol 1e-4.
- The 1 Ohm strap of the sequencer's rail and the 0.5 Ohm strap of VPP are now 0 V sources that the standby bench reads as ammeters. Standby at ff_hot is unchanged at 4.14 uA (logic 3.02 uA). This alone does not let the transistor-level sequencer run at reltol 1e-3 in the program bench.
- The program operation takes 110 cycles at every corner run so far, so the benches give it 114 cycles instead of 140 (BUSY is checked at its end), and the program benches end 100 ns after it. The program runs simulate 12.1 us instead of 14.8 us, and wr 23.5 us instead of 28.7 us.
- The iread bench simulates each of its four reads in a 100 ns segment and counts the other 900 ns of each 1 us gap at the current of the segment's last 40 ns, when the clock gate holds the sequencer still. It simulates 0.53 us instead of 4.1 us.

The co-simulated sequencer departs from the plan, which keeps it at transistor level in every whole-macro bench. The program bench's check of sg13_lv stress then leaves out the sequencer's kit cells, and the read bench's access time their delay and drive, so that gap stands in signoff/pending.

## Whole runs

We ran `.ci/run` four times on clean clones on 2026-12-23, 8 cores, each with eight runs at once.

| Run | Read benches | Wall | CPU | Verdict |
|---|---|---|---|---|
| first | kit cells, reltol 1e-3, in-deck rerun at 1e-4 | 100 min | 611 min | SIGNOFF FAIL, wr gave no value at ss_cold and sf_cold |
| second | gate netlist, reltol 1e-3 | stopped by us at 39 min | | the read at fs_hot stopped at 854 ns and its rerun in the same ngspice hung |
| third | gate netlist, reltol 1e-4 | stopped by us at 12 min | | the reads at tt, ff_hot and sf_cold stopped at 75 ns to 135 ns |
| fourth | gate netlist, then kit cells in a fresh ngspice | 73 min | 462 min | SIGNOFF OPEN |

In the fourth run the read at fs_hot stopped with the gate netlist and ended with the kit cells at reltol 1e-3, which took it to 50 minutes. The reads with the gate netlist took 20 minutes, the program runs 10 to 12, the wr runs 22 to 26, iread 31 and standby 11 at reltol 1e-4.

These remain open, largest gain first.

- A column driver with fewer devices. It has 154 a column, of which about 100 are logic at VDD and seven level shifters. About 80 would do, which takes about 17 % off every iteration.
- The cause of the stops with a timestep too small. They repeat for a given netlist and form, but a small change of the netlist moves them, so no form is known to run every corner through.

## Cuts for the drawn column

The drawn column adds its extraction, the margin bench with real drivers and the review benches, so we cut the benches first.

- The column driver went from 154 devices to 55, with the controls that every column shares decoded once in otp_colctl (119 devices). The macro holds 1788 MOS devices without the sequencer (the column's 88 and the driver's 55 eight times, the controls 119, sixteen WL drivers of 13, the row decoder 202, the VPP switch 98 and the inhibit 17), against 2360 before.
- The wr bench programs one row, whose eight columns hold all four states, in place of two.
- The BL precharge shifter of the column driver no longer fights its read bypass (notes/coldrv-blpreb-timestep.md), and no read has stopped with a timestep too small since, so no read ran a second time.
- The margin bench trips coarse and then fine near the trip, in place of one fine sweep.
- The kit-cell benches run without KLU at reltol 1e-3 (notes/bench-kit-cells-solver.md).

The CI run of 2026-12-23 at commit 7a7c388, on a clean clone with an empty HOME and 8 cores, took 43 min 55 s and 255 CPU minutes (`/usr/bin/time` around `.ci/run`), SIGNOFF OPEN for the macro and SIGNOFF PASS for the column. The two configurations ran side by side, so that the column's margin samples filled the cores for the first 12 minutes. A hand run of the 4 us read current (`make iread-full`) shared the machine at nice 19 for the first 41 minutes. The CI run before, at commit d112fbc with the configurations one after the other, took 45 min 20 s and 263 CPU minutes. A further CI run at commit fc9b5c2, in which only documents had changed and nothing else ran on the machine, took 40 min 29 s and 237 CPU minutes and gave the same figures.

| Bench | Runs | Run time of each, in this CI run | Share of all run time |
|---|---|---|---|
| read | 5 | 15.5 to 16.7 min, sharing the cores with the margin samples | 23 % |
| margin (column) | 200 | 17 s to 57 s, sharing the cores with the reads | 27 % |
| program | 10 | 5.2 to 6.7 min, 8.8 and 11.3 min for the two at tt, which shared the cores | 19 % |
| wr | 5 | 6.7 to 7.3 min | 10 % |
| program_cells | 1 | 18.1 min | 5 % |
| iread | 1 | 15.6 min, sharing the cores | 5 % |
| program_full | 2 | 5.8 to 6.1 min | 3 % |
| reset | 2 | 5.2 to 5.7 min | 3 % |
| powerup | 2 | 3.0 to 4.2 min | 2 % |
| standby | 1 | 6.4 min, sharing the cores | 2 % |
| inhibit | 80 | under 1 s | 0 % |

The run times add up to 346 minutes, against 255 CPU minutes, because the runs of the first 12 minutes shared the cores two to one. The kit-cell program run is queued behind every row of the specification and starts at 23 minutes, so it sets the end of the run. These remain, largest gain first.

- The read bench simulates 32 reads at 200 MHz for each corner. A read of each state in each column would take fewer.
- The program bench runs both VPPE values at every corner, ten runs, as its rows ask.
- The kit-cell program run could start first, if the project's rows were ordered so, which would end the run about 5 minutes sooner on 8 cores but cut no CPU time.

## With the model, logic and flow

The CI run of 2026-12-24 at 18741a1 added the model bench at five corners (1.0 to 1.3 min a run), the logic and flow benches (seconds), the OpenROAD flow of the sequencer in `make` (about 45 s on 2 cores) and two more planted faults, each rerunning its row at every corner of the row (the faults took 143 s in all). The run took 40 min 56 s on 8 cores and 221 CPU minutes, against 41 min 13 s and 222 CPU minutes for the run before it at 0bdfc6b, and 40 min 29 s and 237 CPU minutes on 2026-12-23. The kit-cell program run still starts about 22 minutes in and sets the end. No bench was cut, and we did not look into why the CPU time fell.
