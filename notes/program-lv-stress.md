# sg13_lv stress in program

## Failure

The program bench held lv_max_v at 1.45 V at tt, 1.40 V at ss_cold and ff_hot and 1.39 V at sf_cold, against 1.32 V (first CI run of 2026-12-23, sequencer in Icarus). Only fs_hot met the row.

## Cause

We listed the device pairs above 1.32 V from the saved program runs.

- In the row decoder, the three NMOS of each row NAND and the two of each WLEN NAND were sg13_lv. When the address changes with WLSEL low, the nodes between them float near VSS, and the falling predecode lines couple them 0.25 V below VSS. Nothing drives them back, so they stay there for hundreds of nanoseconds at tt. The drain of the top device then sees VDD plus 0.25 V.
- In the column driver, the NOR gates that drive the SLA and SLB pull-downs had sg13_lv PMOS stacks. A rising VI select lifts the floating node between them past VDD in the same way (1.37 V at tt).
- At ff_hot VDD is 1.32 V, the limit itself. Any node that a kick lifts a few millivolts past VDD and that a weak driver pulls back more slowly than 1 ns counts as a miss there.

## Attempts

1. Row decoder alone, 16 rows loaded by their WL drivers, ten address changes with a WLSEL pulse after each and an ALLWL pulse (block runs at tt, ss_cold and ff_hot, not committed). With WLSEL moved to the foot of the stack the worst pair rose from 1.457 V to 1.459 V at tt, because the floating nodes still sit near VSS. A 2 fF capacitor on every stack node gave 1.285 V at tt and 1.153 V at ss_cold but 1.407 V at ff_hot. Thick-oxide NMOS stacks left no sg13_lv pair above the rail at any of the three (1.3206 V at ff_hot, from a row NAND output 0.6 mV above VDD), and slowed WLSEL to WL from 0.55 ns to 0.96 ns at tt and from 0.86 ns to 1.74 ns at ss_cold.
2. We made the stacks of the row NANDs (0.3/0.45) and WLEN NANDs (0.6/0.45) thick oxide, and the PMOS stacks of the SLA and SLB pull-down NORs thick oxide (1/0.4), as the SLG one already was. The program bench, with the sequencer in Icarus, then gave 1.2166 V at tt and 1.0941 V at ss_cold, both at VPPE 3.14 V, and 1.3318 V at ff_hot at VPPE 3.46 V (signoff sim, one run each). The last CI run of 2026-12-23 met the row at tt, ss_cold, sf_cold and fs_hot at both VPPE values (1.2193 V most) and missed it at ff_hot only, with 1.3308 V and 1.3318 V. At ff_hot the pairs left are driven nodes a few millivolts past VDD for more than 1 ns. These are the SLA and SLB pull-down gates (1.3318 V, lifted through the gate-drain capacitance of the pull-down when its SL rises), the type selects of the column driver (1.3277 V, from the thick-oxide NOR that drives them) and WLEN (1.3219 V, from the input of the WL shifter).

3. We took every sg13_lv device off the lines that an SL or BL can kick. The column driver now holds 55 devices, all thick oxide, and its controls are decoded once for the eight columns in otp_colctl. The WL driver takes WLEN on thick-oxide gates only, and its read bypass has an inverter of its own. The program bench at ff_hot then gave 1.3204 V at both VPPE values, on the schematic column (signoff sim, sequencer in Icarus). On the extracted column it gave 1.3211 V at VPPE 3.46 V (signoff sim, ff_hot). The pairs left are DLINE against VSS, DLPREB and the sense amplifier's foot in every column, 1.3210 V at 1.16 us. In P2 every BL rises to VI, and the isolation device's drain-source capacitance lifts DLINE about 1 mV past VDD before its 0.3 um precharge device takes it back. The other corners gave 1.0815 V (sf_cold) and 1.2165 V (tt).
4. We moved DLINE away from the lines that kick it and widened its precharge device. A hand deck with the extracted column alone, driven by the BL, VPP, BLPREB_H, LOADB, SAENB and SL waveforms of column 7 from the program run at ff_hot, reproduced the figure (1.32114 V) and gave 1.32001 V with the wiring capacitance from DLINE to BL, VPP and BLPREB_H removed. The kick is therefore the wiring, not the isolation device, and DLINE follows each edge with an offset of the precharge resistance times the coupling times the edge rate. DLINE now leaves the isolation device in Metal1 to the right, runs down the right edge of the column and crosses the sense row in Metal3, and a Metal3 VSS shield on the VSS spine lies between that crossing and the VPP line. The DLINE precharge is 1 um wide (was 0.3 um). DLINE now couples 0.18 fF to BL (was 0.40 fF) and 0.21 fF to VPP (was 0.15 fF, because DLINE now crosses the VPP line in Metal2). In the program run at VPPE 3.46 V DLINE holds 1.32036 V at most, at 0.76 us when VPP rises. The program bench at ff_hot (signoff sim, extracted column, sequencer in Icarus) gave lv_max_v 1.3205 V at VPPE 3.46 V and 1.3206 V at VPPE 3.14 V (1.3211 V and 1.3204 V before). DLINE is no longer the worst pair. At VPPE 3.46 V it is WLEN against ALLWLB in the row decoder (1.3205 V at 0.76 us, the same value in the run before this attempt). At VPPE 3.14 V it is RDA against RDAV and RDB against RDBV in otp_colctl (1.3206 V), then WLSEL against SEL5B and WLEN against ALLWLB in the row decoder (1.3204 V), then DLINE (1.3203 V). The row cannot be met by the column alone.

The read bench at tt gave 0 bit errors and 22.572 ns access time, and the margin bench gave 480.8 mV at sf_cold across 40 seeds and 629.9 mV at ff_hot without mismatch (signoff sim, extracted column).

## Status

Four attempts are recorded. The row misses by about 0.7 mV at ff_hot and stays open in signoff/pending. The CI run of 2026-12-24 at 18741a1, with the column of attempt 4 and the reset change in otp_colctl, gave 1.3206 V at VPPE 3.46 V and 1.3207 V at VPPE 3.14 V at ff_hot, and 1.2009 V at most at the other corners. The nodes left are driven nodes outside the column (row decoder and column controls) that the VPP and BL edges of program lift a fraction of a millivolt past the rails for more than 1 ns. DLINE itself still holds 1.3204 V, from the crossing of the VPP and BLPREB_H lines. At ff_hot VDD equals the limit, so any such lift counts however small it is. The sequencer's kit cells are counted in the program_cells row instead (notes/program-cells-stress.md).
