# Program bench with the kit-cell sequencer too slow

## Failure

The program_cells bench runs the program bench with the sequencer as kit cells at transistor level, at reltol 1e-4, so that the sg13_lv stress check counts its cells. We ran it at ff_hot and VPPE 3.46 V with the analysis cut to the first 1.2 us (signoff sim from a scratch copy, schematic). It ran without an error, but those 1.2 us took 2995 s of CPU and 5026 time points, about 0.6 s a point. The operation starts at about 0.6 us and takes 110 cycles of 100 ns, so the whole run cannot end within the bench's 120 minutes, nor near the 55 minutes that a transistor-level run at ff_hot took before the ammeters, the shunt and the thick-oxide stacks went in.

## What we saw

- Time points per 100 ns cycle: 90 to 250 up to 0.6 us, then 527, 713, 731, 842 and 971 as VPP rises to VPPE (P1) and the operation goes on. In the last cycle no step was longer than 0.33 ns.
- The nodes that moved most between points in that cycle were internal nodes (net3) of the sequencer's sg13g2_dfrbpq_1 flip-flops and of its clock gate. After each clock edge they sit between 0.2 V and 0.76 V and creep up for tens of nanoseconds.

## Fix

With KLU the kit cells took three to five times as many Newton iterations a time point as with the default solver (notes/bench-kit-cells-solver.md). The kit-cell benches now run without KLU and at the harness's reltol of 1e-3. The whole program_cells run at ff_hot and VPPE 3.46 V then ended in 960 s of CPU, on the extracted column (signoff sim), and gave lv_max_v of 1.4557 V, which signoff/pending lists.
